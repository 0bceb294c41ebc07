* powerup.inc: the channel Xch's power-up state, as a start for the operating point.
* arm = 0 at power-up resets the lsup latch (arm_h = 0) and the hold-off's ho and rdy latches.
* Newton from all-zero failed on these latches in 2 of 30 mismatch samples of event
* (docs/failures.md). A nodeset only seeds the solve; the solution is free.
.nodeset v(xch.arm_h)=0 v(xch.xlsup.x)=0 v(xch.xlsup.xb)={vdd} v(xch.ho)=0
+ v(xch.xholdoff.hob)={vdd} v(xch.xholdoff.rdy)=0 v(xch.xholdoff.rdyb)={vdd}
