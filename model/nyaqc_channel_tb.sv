// nyaqc_channel_tb: drives the channel model from a file of photon times, for the model bench
// (bench/model_dead.py) and the rate sweep (bench/rate_sweep.py). The model's parameters are
// this top's real parameters (-P in Icarus, -G in Verilator, from model/nyaqc_channel_params.csv),
// passed down; Icarus ignores -P on a parameter below the top.
//
// Plusargs:
//   +photons=FILE   photon times in ns (1 ps steps), one a line, rising (required)
//   +arm_ns=T       arm rises at T ns (default 20) and stays high
//   +code=N         hold-off code 0..3 (default 1)
//   +vddh=V         VDDH in volts (default 3.3)
//   +iref=A         reference current in amperes (default 2e-6)
//   +stop_ns=T      end of the run (default: 200 ns after the last photon)
//   +wave=FILE      det_l as a waveform: time (s) and volts, two samples an edge (a 1 ps step),
//                   as ngspice's wrdata writes it, for tools/rate.py
//   +vddl=V         det_l's high level in that file (default 1.2)
//   +window_cycles=W +gap_cycles=G +counts=FILE
//                   gate as the controller does, on a 4 ns clock: from arm_ns, arm high for W
//                   cycles and low for G, over and over while photons come; each window's count
//                   (det_l rising edges from arm's rise to one clock after its fall, the
//                   controller's count window) is written to FILE, one a line
// Prints photons (delivered), det_l rising edges, and the first and last events' figures:
//   photons = N, det_edges = N, events = N, first_onset_ns, first_blind_ns, first_dead_ns,
//   last_onset_ns, last_dead_ns
`timescale 1ns / 1ps

module nyaqc_channel_tb;
    parameter real T_DET = -1.0;
    parameter real T_Q   = -1.0;
    parameter real T_EV  = -1.0;
    parameter real C_B   = -1.0;
    parameter real C_0   = -1.0;
    parameter real C_1   = -1.0;
    parameter real K     = -1.0;
    parameter real T_HB  = -1.0;
    parameter real T_CUT = -1.0;
    parameter real T_RB  = -1.0;
    parameter real T_RT  = -1.0;
    parameter real T_ABL = -1.0;
    parameter real T_ARB = -1.0;
    parameter real T_DIS = -1.0;

    reg        photon = 1'b0;
    reg        arm = 1'b0;
    reg  [1:0] code = 2'b01;
    real       vddh = 3.3;
    real       iref = 2.0e-6;
    wire       det_l;

    nyaqc_channel #(
        .T_DET(T_DET), .T_Q(T_Q), .T_EV(T_EV), .C_B(C_B), .C_0(C_0), .C_1(C_1), .K(K),
        .T_HB(T_HB), .T_CUT(T_CUT), .T_RB(T_RB), .T_RT(T_RT), .T_ABL(T_ABL), .T_ARB(T_ARB),
        .T_DIS(T_DIS)
    ) dut (
        .photon(photon), .arm(arm), .code(code), .vddh(vddh), .iref(iref), .det_l(det_l)
    );

    string     photons_file, wave_file, counts_file;
    integer    fd_ph = 0, fd_wave = 0, fd_counts = 0, code_arg = 1, got = 0;
    integer    window_cycles = 0, gap_cycles = 15;
    logic      photons_done = 1'b0, win_open = 1'b0;
    int unsigned win_count = 0, n_windows = 0;
    real       arm_ns = 20.0, stop_ns = -1.0, vddl = 1.2, t_next = 0.0, t_last = 0.0;
    int unsigned n_photons = 0, n_edges = 0;
    logic      first_seen = 1'b0;
    real       first_onset = 0.0, first_blind = 0.0, first_dead = 0.0;

    // det_l as a sampled waveform: a 1 ps step at each edge
    logic det_q = 1'b0;
    real  t_edge = 0.0;
    always @(det_l) begin
        if (det_l !== det_q && (det_l === 1'b0 || det_l === 1'b1)) begin
            t_edge = $realtime;
            if (det_l === 1'b1) begin
                n_edges = n_edges + 1;
                if (win_open)
                    win_count = win_count + 1;
            end
            if (fd_wave != 0) begin
                $fwrite(fd_wave, "%.12e %.4f\n", t_edge * 1.0e-9, det_l === 1'b1 ? 0.0 : vddl);
                $fwrite(fd_wave, "%.12e %.4f\n", (t_edge + 0.001) * 1.0e-9, det_l === 1'b1 ? vddl : 0.0);
            end
            det_q = det_l;
        end
    end

    // the first event's figures, once it has re-armed
    always @(dut.events) begin
        if (!first_seen && dut.events == 1) begin
            first_seen = 1'b1;
            first_onset = dut.ev_onset;
            first_blind = dut.ev_blind_end - dut.ev_onset;
            first_dead = dut.ev_rearm - dut.ev_onset;
        end
    end

    initial begin
        if (!$value$plusargs("photons=%s", photons_file))
            $fatal(1, "nyaqc_channel_tb: +photons=FILE is required");
        void'($value$plusargs("arm_ns=%f", arm_ns));
        void'($value$plusargs("code=%d", code_arg));
        void'($value$plusargs("vddh=%f", vddh));
        void'($value$plusargs("iref=%f", iref));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("vddl=%f", vddl));
        if (code_arg < 0 || code_arg > 3)
            $fatal(1, "nyaqc_channel_tb: +code=%0d is not 0..3", code_arg);
        code = code_arg[1:0];
        fd_ph = $fopen(photons_file, "r");
        if (fd_ph == 0)
            $fatal(1, "nyaqc_channel_tb: can't read %s", photons_file);
        void'($value$plusargs("window_cycles=%d", window_cycles));
        void'($value$plusargs("gap_cycles=%d", gap_cycles));
        if (window_cycles > 0) begin
            if (gap_cycles < 2 || !$value$plusargs("counts=%s", counts_file))
                $fatal(1, "nyaqc_channel_tb: +window_cycles needs +gap_cycles >= 2 and +counts=FILE");
            fd_counts = $fopen(counts_file, "w");
            if (fd_counts == 0)
                $fatal(1, "nyaqc_channel_tb: can't write %s", counts_file);
        end
        if ($value$plusargs("wave=%s", wave_file)) begin
            fd_wave = $fopen(wave_file, "w");
            if (fd_wave == 0)
                $fatal(1, "nyaqc_channel_tb: can't write %s", wave_file);
            $fwrite(fd_wave, "%.12e %.4f\n", 0.0, 0.0);
        end
        fork
            begin
                #(arm_ns);
                if (window_cycles == 0)
                    arm = 1'b1;
                else
                    while (!photons_done) begin
                        arm = 1'b1;
                        win_count = 0;
                        win_open = 1'b1;
                        #(window_cycles * 4.0);
                        arm = 1'b0;
                        #(4.0);
                        win_open = 1'b0;
                        $fwrite(fd_counts, "%0d\n", win_count);
                        n_windows = n_windows + 1;
                        #(gap_cycles * 4.0 - 4.0);
                    end
            end
            begin
                // photons: a 1 ps pulse at each time; one within 1 ps of the last is not delivered
                while ($fscanf(fd_ph, "%f\n", t_next) == 1) begin
                    if (t_next < t_last)
                        $fatal(1, "nyaqc_channel_tb: photon times must rise (%.4f after %.4f ns)",
                               t_next, t_last);
                    t_last = t_next;
                    if (t_next - $realtime > 0.0005) begin
                        #(t_next - $realtime);
                        photon = 1'b1;
                        #0.001 photon = 1'b0;
                        n_photons = n_photons + 1;
                    end
                end
                photons_done = 1'b1;
            end
        join
        $fclose(fd_ph);
        if (fd_counts != 0)
            $fclose(fd_counts);
        if (stop_ns < 0)
            stop_ns = t_last + 200.0;
        if (stop_ns > $realtime)
            #(stop_ns - $realtime);
        if (fd_wave != 0) begin
            t_edge = $realtime;
            $fwrite(fd_wave, "%.12e %.4f\n", t_edge * 1.0e-9, det_l === 1'b1 ? vddl : 0.0);
            $fclose(fd_wave);
        end
        $display("photons = %0d", n_photons);
        $display("det_edges = %0d", n_edges);
        $display("events = %0d", dut.events);
        if (window_cycles > 0)
            $display("windows = %0d", n_windows);
        if (first_seen) begin
            $display("first_onset_ns = %.4f", first_onset);
            $display("first_blind_ns = %.4f", first_blind);
            $display("first_dead_ns = %.4f", first_dead);
            $display("last_onset_ns = %.4f", dut.ev_onset);
            $display("last_dead_ns = %.4f", dut.ev_rearm - dut.ev_onset);
        end
        $finish;
    end

endmodule
