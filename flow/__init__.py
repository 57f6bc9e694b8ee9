"""The trim controller's OpenROAD flow bench."""
