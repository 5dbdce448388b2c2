Deck whose include is missing
.include not_here.spice
.end
