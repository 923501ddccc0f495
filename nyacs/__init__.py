"""NYACS benches, stimulus and measurements."""
