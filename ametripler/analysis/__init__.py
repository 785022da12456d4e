# Spectrum and waveform figures
