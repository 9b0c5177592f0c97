"""Measurements of the apus-sampler benches (product code, numpy only)."""
