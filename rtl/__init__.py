"""The trim controller's command bench (its RTL and benches are the .sv files beside it)."""
