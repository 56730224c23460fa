* frame timing of trim_sar at the 10 MHz clock, shared by every bench that runs its frames

.param tclock=100n
.param frame_cycles=15
.param tframe={frame_cycles*tclock}

* An input edge reaches the sequencer through two flip-flops, so a frame starts on the
* third rising clock edge after it.
.param tsync={3*tclock}

* PRST holds the photodiodes for two cycles and lets go at the start of the third.
.param release_cycles=2
.param trelease={tsync + release_cycles*tclock}

* offset, six search, verify and residual frames
.param cal_frames=9
.param tcalibration={cal_frames*tframe}
