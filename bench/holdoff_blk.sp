* holdoff_blk: nyaqc_holdoff alone; T_ho at every code, first and second events, vbn kick, idle current
*
* Each code gets one segment of length tseg: gated 20 ns (the code changes at 5 ns, while
* gated), armed, then
*   E1  isolated event (200 ns after arming)           -> t_ho_cK_first_ns
*   E2  E1 + T_ho(nominal) + 9 ns: 5 ns after re-arm   -> t_ho_cK_soon_ns   (DR5, DR6)
*   E3  isolated event again (400 ns after E1)         -> t_ho_cK_iso_ns
*   E4  E3 + 100 ns                                    -> t_ho_cK_100_ns
* and at code 01 only
*   E5  isolated, and when its ho falls an avalanche during the reset: ev falls 1 ns after
*       ho and rises again 0.5 ns later (DR2)          -> t_ho_c01_rst_ns
* T_ho runs from ev rising through VDDH/2 to ho falling through VDDH/2.
* ev emulates the channel: it rises at the event and falls 1 ns after ho falls (the reset
* block's rst cuts it), so ho must be set by ev's edge and not again while ev is still high.
* The reference is an ideal 2 uA from VDDH into iref at every corner; vbn carries the
* ballast's filter (200 kOhm + 0.5 pF in front of a 0.6u/2u hv NMOS gate).
* vbn_kick_pct: the largest excursion of vbn over all events as a ballast current change,
* 100 * gm/I * dV (gm/I of a 3u/10u device at 2 uA; the ballast's current without its
* filter); ballast_kick_pct: the same at the filtered gate bg. d_* are each second event's
* T_ho less the isolated one's; ho_sets and ev_rises count rising edges (18 each).
* Idle currents are the block's own VDDH pin, iref's 2 uA apart; the window 3.5-3.6 us is
* gated, 990-1080 ns armed and idle. The run is 3.6 us (tran in .control).

.param tseg=870n tev1=220n tev3=620n
.param s0=25n s1=35n s2=45n s3=55n
.param t100=100n tw=0.2n tr=0.1n

* ---- supplies and reference ----
Vdd vdd 0 {vdd}
Vpin vdd vddh 0
Iref vdd iref 2u

* ---- gating and codes (normalised 0/1, scaled to VDDH below) ----
Varm arma 0 PWL(0 0 20n 0 {20n+tr} 1
+ {tseg} 1 {tseg+tr} 0 {tseg+20n} 0 {tseg+20n+tr} 1
+ {2*tseg} 1 {2*tseg+tr} 0 {2*tseg+20n} 0 {2*tseg+20n+tr} 1
+ {3*tseg} 1 {3*tseg+tr} 0 {3*tseg+20n} 0 {3*tseg+20n+tr} 1
+ {4*tseg} 1 {4*tseg+tr} 0)
* code K in segment K: code0 = K mod 2, code1 = K div 2; changed 5 ns into each gated gap
Vc0 c0a 0 PWL(0 0 {tseg+5n} 0 {tseg+5n+tr} 1 {2*tseg+5n} 1 {2*tseg+5n+tr} 0
+ {3*tseg+5n} 0 {3*tseg+5n+tr} 1)
Vc1 c1a 0 PWL(0 0 {2*tseg+5n} 0 {2*tseg+5n+tr} 1)
Barm arm_h 0 V = V(vddh) * V(arma)
Bc0 code0 0 V = V(vddh) * V(c0a)
Bc1 code1 0 V = V(vddh) * V(c1a)

* ---- photons (normalised pulses at the event times) ----
.param e10={tev1} e20={tev1+s0} e30={tev3} e40={tev3+t100}
.param e11={tseg+tev1} e21={tseg+tev1+s1} e31={tseg+tev3} e41={tseg+tev3+t100} e51={tseg+780n}
.param e12={2*tseg+tev1} e22={2*tseg+tev1+s2} e32={2*tseg+tev3} e42={2*tseg+tev3+t100}
.param e13={3*tseg+tev1} e23={3*tseg+tev1+s3} e33={3*tseg+tev3} e43={3*tseg+tev3+t100}
Vph ph 0 PWL(0 0
+ {e10} 0 {e10+tr} 1 {e10+tw} 1 {e10+tw+tr} 0  {e20} 0 {e20+tr} 1 {e20+tw} 1 {e20+tw+tr} 0
+ {e30} 0 {e30+tr} 1 {e30+tw} 1 {e30+tw+tr} 0  {e40} 0 {e40+tr} 1 {e40+tw} 1 {e40+tw+tr} 0
+ {e11} 0 {e11+tr} 1 {e11+tw} 1 {e11+tw+tr} 0  {e21} 0 {e21+tr} 1 {e21+tw} 1 {e21+tw+tr} 0
+ {e31} 0 {e31+tr} 1 {e31+tw} 1 {e31+tw+tr} 0  {e41} 0 {e41+tr} 1 {e41+tw} 1 {e41+tw+tr} 0
+ {e51} 0 {e51+tr} 1 {e51+tw} 1 {e51+tw+tr} 0
+ {e12} 0 {e12+tr} 1 {e12+tw} 1 {e12+tw+tr} 0  {e22} 0 {e22+tr} 1 {e22+tw} 1 {e22+tw+tr} 0
+ {e32} 0 {e32+tr} 1 {e32+tw} 1 {e32+tw+tr} 0  {e42} 0 {e42+tr} 1 {e42+tw} 1 {e42+tw+tr} 0
+ {e13} 0 {e13+tr} 1 {e13+tw} 1 {e13+tw+tr} 0  {e23} 0 {e23+tr} 1 {e23+tw} 1 {e23+tw+tr} 0
+ {e33} 0 {e33+tr} 1 {e33+tw} 1 {e33+tw+tr} 0  {e43} 0 {e43+tr} 1 {e43+tw} 1 {e43+tw+tr} 0)

* ---- ev: set by a photon, cleared 1 ns after ho falls (the channel's rst) ----
Bhon hon 0 V = V(ho) / V(vddh)
Aph [ph hon] [dph dho] adc
Ad1 dho dho1 dly1n
Ad2 dho1 dho2 dly03n
Ainv dho1 ndho1 inv
Aand [ndho1 dho2] devrst and2
Aone one pullup
Azero zero pulldown
Aff one dph zero devrst devd ndevd dff
* the avalanche during reset: inside the window rtw, ev rises again 0.5 ns after it was cut
Vrtw rtw 0 PWL(0 0 {e51+10n} 0 {e51+10n+tr} 1 {e51+40n} 1 {e51+40n+tr} 0)
Artw [rtw] [drtw] adc
Ad3 devrst devrst2 dly05n
Aff2 drtw devrst2 zero devrst2r devd2 ndevd2 dff
Ad4 devrst devrst2r dly02n
Aor [devd devd2] devall or2
Adac [devall] [eva] dac
Bev ev 0 V = V(vddh) * V(eva)
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.model dly1n d_buffer(rise_delay=1n fall_delay=1n)
.model dly03n d_buffer(rise_delay=0.3n fall_delay=0.3n)
.model dly05n d_buffer(rise_delay=0.5n fall_delay=0.5n)
.model dly02n d_buffer(rise_delay=0.2n fall_delay=0.2n)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model pullup d_pullup
.model pulldown d_pulldown
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* ---- the block and its loads ----
Xdut iref ev arm_h code1 code0 vbn ho vddh 0 nyaqc_holdoff
* ho drives the reset block's one-shot input
Cho ho 0 10f
* the ballast's gate filter and gate
Rbf vbn bg 200k
Cbf bg 0 0.5p
XMbal 0 bg 0 0 sg13_hv_nmos w=0.6u l=2u

* ---- kick probes: the ballast's current moves as gm/I * dV; gm/I of a 3u/10u device at 2 uA
* from two diodes at 1.9 and 2.1 uA (the ballast's W/L, from the same supply)
Igl vdd gml 1.9u
XMgl gml gml 0 0 sg13_hv_nmos w=3u l=10u
Igh vdd gmh 2.1u
XMgh gmh gmh 0 0 sg13_hv_nmos w=3u l=10u

.control
save v(ev) v(ho) v(vddh) v(vbn) v(bg) i(vpin) v(xdut.ramp) v(xdut.vbm) v(xdut.md) v(arm_h) v(gmh) v(gml)
tran 10p 3600n 0 100p
let vh = v(vddh)[0] / 2
* T_ho of the eighteen events in order: four at code 00, six at 01 (E1..E5 and the event in
* reset), four at 10, four at 11
let tho = vector(18)
let k = 0
while k < 18
  let n = k + 1
  meas tran tr_ev when v(ev)=$&vh rise=$&n
  meas tran tf_ho when v(ho)=$&vh fall=$&n
  let tho[k] = (tf_ho - tr_ev) * 1e9
  let k = k + 1
end
let first = vector(4)
let first[0] = 0
let first[1] = 4
let first[2] = 10
let first[3] = 14
let c = 0
foreach code 00 01 10 11
  let j = first[c]
  let t_first = tho[j]
  let t_soon = tho[j+1]
  let t_iso = tho[j+2]
  let t_100 = tho[j+3]
  let d_soon = t_soon - t_first
  let d_100 = t_100 - t_iso
  echo "t_ho_c{$code}_first_ns = $&t_first"
  echo "t_ho_c{$code}_soon_ns = $&t_soon"
  echo "t_ho_c{$code}_iso_ns = $&t_iso"
  echo "t_ho_c{$code}_100_ns = $&t_100"
  echo "d_soon_c{$code}_ns = $&d_soon"
  echo "d_100_c{$code}_ns = $&d_100"
  let c = c + 1
end
let t_rst = tho[9]
let d_rst = tho[9] - tho[8]
echo "t_ho_c01_rst_ns = $&t_rst"
echo "d_rst_c01_ns = $&d_rst"
* every ev edge sets ho once and nothing else does: count the rising edges of both
let hb = v(ho) gt vh
let eb = v(ev) gt vh
let np = length(hb)
let hx = (hb[1,np-1] - hb[0,np-2]) gt 0
let ho_sets = mean(hx) * length(hx)
let ex = (eb[1,np-1] - eb[0,np-2]) gt 0
let ev_rises = mean(ex) * length(ex)
echo "ho_sets = $&ho_sets"
echo "ev_rises = $&ev_rises"
* kick: the largest excursion of vbn (and of the ballast's filtered gate bg) from its value
* just before the first armed event, as a current: 100 * (gm/I) * dV
let gm_i = 0.1 / (v(gmh)[0] - v(gml)[0])
meas tran vn0 avg v(vbn) from=150n to=210n
meas tran vnmax max v(vbn) from=210n to=3470n
meas tran vnmin min v(vbn) from=210n to=3470n
meas tran vb0 avg v(bg) from=150n to=210n
meas tran vbmax max v(bg) from=210n to=3470n
meas tran vbmin min v(bg) from=210n to=3470n
let dvn = vnmax - vn0
if vn0 - vnmin > dvn
  let dvn = vn0 - vnmin
end
let dvb = vbmax - vb0
if vb0 - vbmin > dvb
  let dvb = vb0 - vbmin
end
let vbn_kick_pct = 100 * gm_i * dvn
let ballast_kick_pct = 100 * gm_i * dvb
echo "gm_over_i_per_v = $&gm_i"
echo "vbn_kick_pct = $&vbn_kick_pct"
echo "ballast_kick_pct = $&ballast_kick_pct"
* idle current of the block's VDDH pin: armed (before E1 of code 01) and gated (the end)
let ipin = i(vpin)
meas tran ia avg ipin from=990n to=1080n
meas tran ig avg ipin from=3500n to=3600n
let iq_armed_ua = ia * 1e6
let iq_gated_ua = ig * 1e6
echo "iq_armed_ua = $&iq_armed_ua"
echo "iq_gated_ua = $&iq_gated_ua"
let vbn_v = v(vbn)[0]
echo "vbn_v = $&vbn_v"
.endc
.end
