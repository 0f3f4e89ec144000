"""Phebe measurement code: code checks and power from transistor-level transients."""
