"""Measurement code for the whittlestep fine-tuning core."""
