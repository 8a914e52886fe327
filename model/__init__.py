"""Clock source model."""
