"""The channel's real-number model: its bench, block runs and records."""
