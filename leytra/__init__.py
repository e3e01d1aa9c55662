"""Leytra 16 GBd NRZ receive lane: channel, benches, measurements and model."""
