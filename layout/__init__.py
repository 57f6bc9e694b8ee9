"""Scripts around the drawn differentiator core."""
