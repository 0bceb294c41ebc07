// nyaqc_channel: timed real-number model of the gated SPAD quench channel, for chip simulations
// in place of the transistors (architecture.md, "Model"). Icarus 13 (-g2012) and Verilator 5
// (--binary --no-sched-zero-delay). Times in ns, capacitance in fF, vddh in V, iref in A.
//
// Ports: photon (a rising edge is a photon; the SPAD fires if it is above breakdown), arm (the
// controller's gate, VDDL logic), code[1:0] (hold-off code, static, changed only while gated),
// vddh and iref (the supply and the 2 uA reference the hold-off runs from), det_l (one pulse a
// counted avalanche). Its per-corner parameters are fitted by `make model` (tools/fit_model.py)
// from transistor runs of the block benches into model/nyaqc_channel_params.csv; they have no
// usable default (a model left with them unset stops at time 0).
//
// Onset is the photon: the SPAD current's rise through 100 uA on transistors (architecture.md,
// definitions). For an avalanche with onset t0 on an armed, ready channel:
//
//   det_l rises        t0 + T_DET                        (sense, ev, lsdown)
//   above V_EX         t_ev0 + T_Q                       (quench delay, t_ev0 = t0 unless the
//                                                         photon came in a reset, below; kept
//                                                         as ev_quench, not on a pin)
//   hold-off           t_ho(code) = C(code) K vddh / (5 iref)
//                      C(code) = C_B + code[0] C_0 + code[1] C_1
//   end of hold-off    t_end = t0 + T_EV + t_ho(code)    (ho falls; T_EV: onset to ev)
//   blind end          t_b = t_end + T_HB                (reset pulls the anode back through
//                                                         V_EX: the SPAD can fire again)
//   det_l falls        t_b + T_CUT                       (rst cuts ev)
//   re-arm             t_b + T_RB                        (anode within 5% of V_EX)
//   reset ends         t_rst = t_b + T_RT - T_DET
//
//   dead time  T_D = T_EV + t_ho(code) + T_HB + T_RB     (onset to re-arm)
//   blind time T_B = T_EV + t_ho(code) + T_HB            (onset to blind end: the T_D of the
//                                                         rate correction, DR8)
//
// A photon before t_b is lost (the SPAD is below breakdown). A photon in [t_b, t_rst) fires
// the SPAD against the reset switch (DR2): its avalanche is held until the reset ends and then
// goes on as an event of its own whose ev starts at t_rst: det_l rises at t_b + T_RT, the
// hold-off ends at t_rst + T_EV + t_ho(code); its onset, and so its dead time, stays at the
// photon. From t_rst on the channel is ready.
//
// Gating. While arm is low the anode sits at VDDH: no photon makes an event. arm falling
// clears the channel: the hold-off, a pending avalanche and det_l (it falls T_DIS later if it
// was high or about to rise). arm rising starts the arming reset, the same reset as above with
// its blind end at t_b = t_arm + T_ABL and re-arm at t_b + T_ARB: the channel re-arms in the
// state of a fresh power-up, with no hold-off and no pending event.
//
// The figures of the last event are kept for testbenches: events, ev_onset, ev_quench,
// ev_blind_end, ev_rearm (ns).
`timescale 1ns / 1ps

module nyaqc_channel #(
    parameter real T_DET = -1.0,  // onset to det_l rising
    parameter real T_Q   = -1.0,  // onset to the anode above V_EX (quench delay)
    parameter real T_EV  = -1.0,  // onset to the start of the hold-off, as its end sees it
    parameter real C_B   = -1.0,  // hold-off ramp capacitance, base (fF, effective)
    parameter real C_0   = -1.0,  // code bit 0 capacitor (fF, effective)
    parameter real C_1   = -1.0,  // code bit 1 capacitor (fF, effective)
    parameter real K     = -1.0,  // ramp swing as a share of VDDH
    parameter real T_HB  = -1.0,  // end of hold-off to blind end
    parameter real T_CUT = -1.0,  // blind end to det_l falling
    parameter real T_RB  = -1.0,  // blind end to re-arm, end-of-hold-off reset
    parameter real T_RT  = -1.0,  // blind end to det_l rising of an avalanche in the reset
    parameter real T_ABL = -1.0,  // arm rising to blind end of the arming reset
    parameter real T_ARB = -1.0,  // blind end to re-arm, arming reset
    parameter real T_DIS = -1.0   // arm falling to det_l falling
) (
    input  wire       photon,
    input  wire       arm,
    input  wire [1:0] code,
    input  real       vddh,
    input  real       iref,
    output reg        det_l
);

    // ---- equations ----
    function automatic real c_code(input logic [1:0] c);
        c_code = C_B + (c[0] ? C_0 : 0.0) + (c[1] ? C_1 : 0.0);
    endfunction

    // hold-off in ns: fF x V / A = 1e-15 s, so x 1e-6 for ns
    function automatic real t_ho(input logic [1:0] c, input real v, input real i);
        t_ho = c_code(c) * K * v / (5.0 * i) * 1.0e-6;
    endfunction

    // ---- state ----
    logic      live = 1'b0;      // arm seen high: the channel is not gated
    realtime   t_b = 0.0;        // blind end: from here a photon fires the SPAD
    realtime   t_rst = 0.0;      // end of the reset: a photon before it waits for it (DR2)
    realtime   t_rearm = 0.0;    // re-arm of the current or last event (or of the arming reset)

    // figures of the last event, for testbenches
    int unsigned events = 0;
    realtime   ev_onset = 0.0, ev_quench = 0.0, ev_blind_end = 0.0, ev_rearm = 0.0;

    // det_l edges to come, in time order, in a ring written here and read by the edge process
    // below; an edge of an older epoch (before a disarm) is dropped
    localparam int unsigned NQ = 16;
    realtime     q_t[NQ];
    logic        q_v[NQ];
    int unsigned q_ep[NQ];
    int unsigned wr = 0, rd = 0, epoch = 0;
    logic        det_next = 1'b0;    // det_l after every queued edge
    event        resched;

    initial begin
        det_l = 1'b0;
        if (T_DET <= 0 || T_Q <= 0 || T_EV <= 0 || C_B <= 0 || C_0 <= 0 || C_1 <= 0 || K <= 0
            || T_HB <= 0 || T_CUT <= 0 || T_RB <= 0 || T_RT <= 0 || T_ABL <= 0 || T_ARB <= 0
            || T_DIS <= 0)
            $fatal(1, "nyaqc_channel: a parameter is unset or not positive (model/nyaqc_channel_params.csv)");
        // det_l of an avalanche in the reset rises after the event before it has fallen
        if (T_RT <= T_CUT)
            $fatal(1, "nyaqc_channel: T_RT (%.4f) must exceed T_CUT (%.4f)", T_RT, T_CUT);
    end

    task automatic put_edge(input realtime at, input logic v);
        if (wr - rd >= NQ)
            $fatal(1, "nyaqc_channel: det_l edge queue full at %.4f ns", $realtime);
        q_t[wr % NQ] = at;
        q_v[wr % NQ] = v;
        q_ep[wr % NQ] = epoch;
        wr = wr + 1;
        det_next = v;
        -> resched;
    endtask

    // an event with onset t0 whose ev starts at t_ev0 (t0, or the end of the reset it fired in)
    task automatic start_event(input realtime t0, input realtime t_ev0);
        realtime t_end;
        if (iref <= 0.0 || vddh <= 0.0)
            $fatal(1, "nyaqc_channel: vddh (%g V) and iref (%g A) must be positive", vddh, iref);
        t_end = t_ev0 + T_EV + t_ho(code, vddh, iref);
        t_b = t_end + T_HB;
        t_rearm = t_b + T_RB;
        t_rst = t_b + T_RT - T_DET;
        put_edge(t_ev0 + T_DET, 1'b1);
        put_edge(t_b + T_CUT, 1'b0);
        events = events + 1;
        ev_onset = t0;
        ev_quench = t_ev0 + T_Q;
        ev_blind_end = t_b;
        ev_rearm = t_rearm;
    endtask

    // ---- inputs ----
    logic photon_q = 1'b0, arm_q = 1'b0;
    always @(photon or arm) begin
        if (arm === 1'b1 && arm_q !== 1'b1) begin
            // arming reset
            live = 1'b1;
            t_b = $realtime + T_ABL;
            t_rearm = t_b + T_ARB;
            t_rst = t_b + T_RT - T_DET;
        end else if (arm !== 1'b1 && arm_q === 1'b1) begin
            // gated: clear everything; det_l falls if it is high or about to rise
            live = 1'b0;
            epoch = epoch + 1;
            if (det_l === 1'b1 || det_next === 1'b1)
                put_edge($realtime + T_DIS, 1'b0);
            else
                -> resched;
        end
        arm_q = arm;
        if (photon === 1'b1 && photon_q !== 1'b1 && live && $realtime >= t_b) begin
            if ($realtime < t_rst)
                start_event($realtime, t_rst);     // fired in the reset: waits for its end (DR2)
            else
                start_event($realtime, $realtime);
        end
        photon_q = photon;
    end

    // ---- det_l: applies the queued edges at their times ----
    always begin
        while (rd != wr && q_ep[rd % NQ] != epoch)
            rd = rd + 1;
        if (rd == wr) begin
            @(resched);
        end else if ($realtime >= q_t[rd % NQ] - 0.0005) begin
            det_l = q_v[rd % NQ];
            rd = rd + 1;
        end else begin
            // the next edge's time, or sooner a new edge or a disarm
            fork
                #(q_t[rd % NQ] - $realtime);
                @(resched);
            join_any
            disable fork;
        end
    end

endmodule
