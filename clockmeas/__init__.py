"""Clock source waveform measurements."""
