* ring of four pseudo-differential stages

* Each stage inverts (outp follows inp inverted), and the twist from stage 4
* back to stage 1 makes the loop inverting. A stage delay is 45 degrees.
* Every net of this level is a port, so it adds no wire load of its own.
.subckt ring ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 vring vss band0 band1 band2 band3 band4 kick
xstage1 ph135 ph315 ph0 ph180 vring vss band0 band1 band2 band3 band4 kick ring_stage
xstage2 ph0 ph180 ph225 ph45 vring vss band0 band1 band2 band3 band4 vss ring_stage
xstage3 ph225 ph45 ph90 ph270 vring vss band0 band1 band2 band3 band4 vss ring_stage
xstage4 ph90 ph270 ph315 ph135 vring vss band0 band1 band2 band3 band4 vss ring_stage
.ends ring
