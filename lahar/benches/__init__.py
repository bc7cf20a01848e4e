"""Testbenches that signoff runs."""
