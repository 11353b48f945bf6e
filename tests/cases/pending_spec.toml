# ----------------------------------------------------------------------------
# pending_spec.toml  specification rows of a small build
# ----------------------------------------------------------------------------
kind = "models"
kit  = "sky130hd"

[[spec]]
name   = "ecsm_playback_buf_8"
figure = "playback_buf_8.ecsm_worst_ratio"
max    = 1.0

[[spec]]
name   = "ecsm_playback_nor3_1"
figure = "playback_nor3_1.ecsm_worst_ratio"
max    = 1.0
