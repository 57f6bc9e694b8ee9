"""Documents generated from the sign-off runs."""
