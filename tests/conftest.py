# ----------------------------------------------------------------------------
# conftest.py  fixtures shared by the test files
# ----------------------------------------------------------------------------
import pytest

from udwaveline.kit import models, paths


@pytest.fixture
def kit_cell(tmp_path):
    """Writes one cell's subcircuit, cut from the kit's netlist, into a file of
    its own and returns the file's path."""
    def cut(cell):
        full = paths.full_name(cell)
        body = models.subcircuits(paths.cell_spice().read_text())[full.lower()]
        path = tmp_path / f"{full}.spice"
        path.write_text("\n".join(body) + "\n")
        return path
    return cut
