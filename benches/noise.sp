lna noise: noise figure at the band centre from a 50 ohm source at 290 K
.include design.spice
.include board.spice
.include standin.spice
.param vdd=1.8

.include noisefigure.spice
.end
