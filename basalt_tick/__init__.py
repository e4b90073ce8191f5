"""basalt-tick benches, measurements and loop model."""
