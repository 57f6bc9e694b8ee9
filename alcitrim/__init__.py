"""alcitrim: the tester's trim procedure and the readout it uses."""
