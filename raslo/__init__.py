"""RASLO production software: the trim procedure and the bench drivers."""
