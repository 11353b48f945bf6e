* empty model library for decks that hold only ideal elements
.lib tt
.endl tt
