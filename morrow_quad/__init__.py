"""Design scripts and waveform measurements for morrow-quad."""
