* the top cell is simulated extracted whole, its wiring included
.param wiring=0
