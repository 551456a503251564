* 3 mV in series with the first amplifier's inp gate, a known-answer case of the trim bench
.param gate_offset=3m
