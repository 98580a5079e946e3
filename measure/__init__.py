from measure.waveform import MeasureError, Record, read
