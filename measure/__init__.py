"""Spectrum figures of the generator's sampled output."""
