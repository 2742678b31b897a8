"""robgear's loop model and the benches that measure it."""
