Second review of the plan: cases that held
==========================================

Three cases of the second review of the plan (issue 4) held for the plan as written. Each is kept as
a row of the project's own configuration (``signoff/gwadder.toml``); ``docs/review.md`` names the runs
and figures, beside the first review's findings R1-R13.

1. **Tap 3 settles too slowly after a code step.** Tap 3's bias line carries its output device, the
   ramp's copy and the next stage, about 50 pF on a transconductance of about 35 uS, so it settles with
   a time constant near 1.3 us; one reset cycle, and then four or five, left the search ramps slower or
   faster than the settled current by more than the 0.1% budget line. The trim logic now holds the ramp
   in reset for six cycles after every code step and two where the code has not changed (98 cycles to
   done). Row ``tap3_settle``.

2. **Taps, headroom and noise were judged at the untrimmed code.** The calibrated master current differs
   from the code-10000 one by tens of percent at the extreme corners, and the least headroom lies where
   the current is highest. The taps and noise benches now run the trim search in DC operating points
   first and are judged at the code it reaches. Row ``tap_headroom``.

3. **A power-down pulse shorter than a clock period went unseen by the trim logic.** The master stops at
   once, but a synchronous PD input can miss the pulse and keep a corrupted code. PD now sets an abort
   flag asynchronously, released through two flops, and the search restarts 50 cycles after PD falls.
   Row ``pd_glitch``.
