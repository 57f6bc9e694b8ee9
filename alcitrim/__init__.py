"""alcitrim: readout, trim procedure and bench scripts of the alcitrim channel."""
