"""Pacmix measurement code: the raw reader, the spectrum, the record header, the stimuli and the post scripts."""
