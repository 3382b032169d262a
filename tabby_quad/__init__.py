"""tabby-quad measurements, model and bench scripts."""
