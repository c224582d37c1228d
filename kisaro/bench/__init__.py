"""Channel benches."""
