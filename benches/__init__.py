"""The channel's benches: command benches, post scripts and their shared ngspice runner."""
