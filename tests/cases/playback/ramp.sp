* egwave playback check of one straight ramp
* ---------------------------------------------------------------------------
* ramp.sp  an input ramp and a played waveform into a capacitor
* ---------------------------------------------------------------------------

.param vdd={{ vdd }} t0={{ t0 }} full={{ full }} lo={{ lo }} hi={{ hi }}

* Input ramp from its start level, one edge
vpin_a a 0 pwl(0 {lo} {t0} {lo} {t0+full} {hi})

* Played waveform and its load
vmodel_m m 0 pwl({{ pwl }})
cmodel_m m 0 {{ load }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
{{ measures }}
quit
.endc
.end
