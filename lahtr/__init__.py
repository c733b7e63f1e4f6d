"""Lahtr's measurements: figures, waveforms, the droop bench's post, threshold searches and an ngspice session."""
