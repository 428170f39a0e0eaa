"""Scitap: stimulus, measurement, trim search and error model for the 15-tap
current-summing correlator."""
