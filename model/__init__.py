"""Error and noise model of the locds column readout."""
