"""Dulmera bandgap reference: production trim procedure and bench measurements."""
