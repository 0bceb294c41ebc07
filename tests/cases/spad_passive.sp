* spad_passive: known-answer test of bench/spad.sp with a resistor ballast
* (Progress in Quenching Circuits for SPADs, Sec. II, Fig. 1, eqs. (3) and (4)).
* tests/test_spad.py runs it and compares each ballast's quench time and charge with the equations.
* The SPAD is armed at 0 V anode through RB; a photon at 10 ns starts the avalanche.
.include ../../bench/spad.sp
.param vbd=18 vex=2.5 rb=100k
Vk k 0 {vbd + vex}
Vph ph 0 pulse(0 1 10n 10p 10p 50p 1)
Xs k a ph im spad vbd={vbd}
Rb a 0 {rb}
.control
foreach rbv 100k 500k
  alterparam rb = $rbv
  reset
  tran 1p 40n
  meas tran t_on when v(im)=0.1 rise=1
  meas tran t_off when v(im)=0.1 fall=1
  meas tran q_mc integ v(im) from=9n to=40n
  let tq_ns = (t_off - t_on) * 1e9
  let q_pc = q_mc * 1e9
  echo "rb $rbv tq_ns $&tq_ns q_pc $&q_pc"
end
.endc
.end
