* the blocks are simulated extracted one by one, so the wiring between them is added as its own loads
.param wiring=1
