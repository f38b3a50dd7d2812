"""THUMP readout channel: measurement and table scripts."""
