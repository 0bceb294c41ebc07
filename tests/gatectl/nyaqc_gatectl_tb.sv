// nyaqc_gatectl_tb: self-checking testbench of the gate controller (make gatectl-tb), and of
// the OpenROAD flow's final netlist with the kit's standard-cell models (make flow, compiled
// with -DNETLIST). Prints "failures = N" and "checks = N" as its last two lines; a watchdog ends
// a hung run as a failure.
//
// X and Z (review R4-4): the gate-level flops start at X, and a check written with != or with a
// 2-state argument would pass on X. Every check compares 4-state values with !== after an
// explicit $isunknown test, and a monitor checks arm, count and done at every sampling time from
// the first cycle on: any X or Z there is a failure. The bench reads only the ports, so the RTL
// and the netlist runs make the same checks.
//
// Clock edges are counted: edge k is the k-th rising clk edge, at 4k - 2 ns. The bench drives
// and checks 0.1 ns after a falling edge, half a cycle away from the edges it tests. Timing
// names follow the RTL header: T samples trig, arm rises at A = T + delay, falls at
// B = A + width, done rises at B + 3; det_l edges of the cycles ending at A + 1 .. B + 1 count.
`timescale 1ns / 1ps

module nyaqc_gatectl_tb;

    localparam int  GUARD = 15;          // the RTL's GUARD_CYCLES
    localparam real WATCHDOG_NS = 300_000.0;

    logic       clk = 1'b0, rst_n = 1'b0, trig = 1'b0, det_l = 1'b0;
    logic [7:0] delay = 8'd0, width = 8'd0;
    logic       arm, done;
    logic [7:0] count;

`ifdef NETLIST
    nyaqc_gatectl dut (.*);               // the flow's netlist, built with the default GUARD_CYCLES
`else
    nyaqc_gatectl #(.GUARD_CYCLES(GUARD)) dut (.*);
`endif

    always #2 clk = ~clk;

    int failures = 0, checks = 0;
    int n = 0;                            // rising edges so far
    always @(posedge clk) n = n + 1;

    // Monitor, at each falling edge: the edge at which arm rose and fell and done rose.
    int   a_rise = -1, a_fall = -1, d_rise = -1, d_fall = -1;
    logic arm_q = 1'b0, done_q = 1'b0;
    always @(negedge clk) begin
        if (arm && !arm_q)   a_rise = n;
        if (!arm && arm_q)   a_fall = n;
        if (done && !done_q) d_rise = n;
        if (!done && done_q) d_fall = n;
        arm_q  = arm;
        done_q = done;
    end

    function automatic real t_edge(input int k);
        t_edge = 4.0 * k - 2.0;
    endfunction

    // 4-state arguments: a longint would turn an X into 0 and pass (R4-4).
    task automatic check(input string what, input logic signed [63:0] got,
                         input logic signed [63:0] want);
        checks++;
        if ($isunknown(got)) begin
            failures++;
            $display("FAIL %s: got X or Z (%0b), want %0d (t = %0.1f ns)", what, got, want, $realtime);
        end else if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d (t = %0.1f ns)", what, got, want, $realtime);
        end
    endtask

    // X/Z monitor: arm, count and done at every sampling time (0.1 ns after each falling edge).
    // Reset is asserted from time 0, so every output has a value from the first cycle on.
    // One check, judged at the end: a failure if any sample held an X or Z.
    int   unknown_samples = 0;
    real  first_unknown_ns = -1.0;
    always @(negedge clk) begin
        #0.1;
        if ($isunknown(arm) || $isunknown(count) || $isunknown(done)) begin
            if (unknown_samples == 0) begin
                first_unknown_ns = $realtime;
                $display("FAIL outputs X or Z: arm %b count %b done %b (t = %0.1f ns)",
                         arm, count, done, $realtime);
            end
            unknown_samples++;
        end
    end

    task automatic report;
        checks++;
        if (unknown_samples != 0) begin
            failures++;
            $display("FAIL outputs X or Z in %0d samples, the first at %0.1f ns",
                     unknown_samples, first_unknown_ns);
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    task automatic next(input int cycles = 1);
        repeat (cycles) begin
            @(negedge clk);
            #0.1;
        end
    endtask

    // A one-cycle trig; returns T, the edge that samples it.
    task automatic fire(input int d, input int w, output int t);
        delay = 8'(d);
        width = 8'(w);
        trig  = 1'b1;
        a_rise = -1; a_fall = -1; d_rise = -1; d_fall = -1;
        next();
        trig = 1'b0;
        t = n;
    endtask

    // A trig that must be ignored: arm, done and count keep their course.
    task automatic fire_ignored(input int d, input int w);
        delay = 8'(d);
        width = 8'(w);
        trig  = 1'b1;
        next();
        trig = 1'b0;
    endtask

    // det_l high at absolute time t for len ns: pulses are queued in time order and played by
    // one process (Icarus loses the arguments of a forked task called twice at one time).
    localparam int MAX_PULSES = 1024;
    real det_on[MAX_PULSES], det_off[MAX_PULSES];
    int  det_queued = 0, det_played = 0;

    task automatic det_pulse(input real t, input real len);
        if (det_queued == MAX_PULSES || t < $realtime ||
            (det_queued > 0 && t <= det_off[det_queued - 1])) begin
            failures++;
            $display("FAIL bench: det_l pulse at %0.2f ns out of order or too many", t);
        end else begin
            det_on[det_queued]  = t;
            det_off[det_queued] = t + len;
            det_queued++;
        end
    endtask

    initial begin : det_player
        forever begin
            wait (det_played < det_queued);
            if (det_on[det_played] > $realtime) #(det_on[det_played] - $realtime);
            det_l = 1'b1;
            #(det_off[det_played] - $realtime);
            det_l = 1'b0;
            det_played++;
        end
    end

    task automatic wait_until_edge(input int k);
        while (n < k) next();
    endtask

    // Wait for done, then out of the guard.
    task automatic finish_window(input int t, input int d, input int w);
        wait_until_edge(t + d + w + GUARD + 1);
    endtask

    // One window with no det_l: checks arm's edges, done's edge and count.
    task automatic window_timing(input int d, input int w);
        int t;
        fire(d, w, t);
        if (w == 0) begin
            check($sformatf("d%0d w0: done at the trig edge", d), done, 1);
            check($sformatf("d%0d w0: count cleared at the trig edge", d), count, 0);
        end
        wait_until_edge(t + d + w + 4);
        if (w == 0) begin
            check($sformatf("d%0d w0: arm never rises", d), a_rise, -1);
        end else begin
            check($sformatf("d%0d w%0d: arm rise edge", d, w), a_rise, t + d);
            check($sformatf("d%0d w%0d: arm fall edge", d, w), a_fall, t + d + w);
            check($sformatf("d%0d w%0d: done edge", d, w), d_rise, t + d + w + 3);
        end
        check($sformatf("d%0d w%0d: count", d, w), count, 0);
        check($sformatf("d%0d w%0d: done", d, w), done, 1);
        finish_window(t, d, w);
    endtask

    initial begin : watchdog
        #(WATCHDOG_NS);
        failures++;
        $display("FAIL watchdog: the bench hung at %0.1f ns", $realtime);
        report();
        $finish(0);
    end

    initial begin : tests
        int t, t2, b, k;

        // ---- reset: every output defined, det_l ignored while in reset; the first window
        //      counts exactly its own det_l edge (a det_l counter or synchroniser left
        //      undefined by reset would make count X here) ----
        det_pulse(3.0, 1.0);
        next(3);
        check("reset: arm", arm, 0);
        check("reset: count", count, 0);
        check("reset: done", done, 0);
        rst_n = 1'b1;
        next(2);
        fire(0, 4, t);
        det_pulse(t_edge(t + 2) + 1.0, 0.6);     // inside the window
        wait_until_edge(t + 8);
        check("first window: count", count, 1);
        check("first window: done", done, 1);
        finish_window(t, 0, 4);

        // ---- reset with det_l counted before it and held high across its release (DR3) ----
        det_pulse($realtime + 1.0, 1.0);         // one edge while idle: not counted, advances det_gray
        next(2);
        det_pulse($realtime + 0.5, 40.0);        // det_l high from here across the reset
        next(1);
        rst_n = 1'b0;
        next(1);
        check("reset again: arm", arm, 0);
        check("reset again: count cleared", count, 0);
        check("reset again: done cleared", done, 0);
        rst_n = 1'b1;
        fire(0, 4, t);                            // a window right after reset
        wait_until_edge(t + 8);
        check("after reset: no phantom edge counted", count, 0);
        check("after reset: done", done, 1);
        finish_window(t, 0, 4);

        // ---- delay 0, 1, 2, 3, 255 and width 0, 1, 2 ----
        window_timing(0, 2);
        window_timing(1, 2);
        window_timing(2, 2);
        window_timing(3, 2);
        window_timing(255, 2);
        window_timing(0, 0);
        window_timing(2, 1);
        window_timing(0, 1);

        // ---- a trig while a window is pending is ignored ----
        fire(10, 3, t);
        next(4);
        fire_ignored(0, 8);
        wait_until_edge(t + 10 + 3 + 4);
        check("trig while pending: arm rise edge", a_rise, t + 10);
        check("trig while pending: arm fall edge", a_fall, t + 13);
        check("trig while pending: done edge", d_rise, t + 16);
        finish_window(t, 10, 3);

        // ---- a trig while the window is open is ignored ----
        fire(2, 10, t);
        wait_until_edge(t + 2 + 5);
        fire_ignored(0, 1);
        wait_until_edge(t + 2 + 10 + 4);
        check("trig while open: arm rise edge", a_rise, t + 2);
        check("trig while open: arm fall edge", a_fall, t + 12);
        check("trig while open: done edge", d_rise, t + 15);
        finish_window(t, 2, 10);

        // ---- guard: a trig sampled at B + GUARD - 1 is ignored ----
        fire(0, 2, t);
        b = t + 2;
        wait_until_edge(b + GUARD - 2);          // trig set now is sampled at B + GUARD - 1
        fire_ignored(0, 2);
        check("trig in guard: sampled at B + GUARD - 1", n, b + GUARD - 1);
        wait_until_edge(b + GUARD + 20);
        check("trig in guard: arm stays low", a_rise, t);
        check("trig in guard: arm fall unchanged", a_fall, b);
        check("trig in guard: done holds", done, 1);

        // ---- guard: a trig sampled at B + GUARD is accepted, arm low exactly GUARD cycles ----
        fire(0, 2, t);
        b = t + 2;
        wait_until_edge(b + GUARD - 1);          // trig set now is sampled at B + GUARD
        fire(0, 3, t2);
        check("trig after guard: sampled at B + GUARD", t2, b + GUARD);
        wait_until_edge(t2 + 3 + 4);
        check("trig after guard: arm rise edge", a_rise, b + GUARD);
        check("trig after guard: arm fall edge", a_fall, b + GUARD + 3);
        finish_window(t2, 0, 3);

        // ---- window edges (DR4): counted 2.5 ns after arm rises and 3 ns after it falls;
        //      not 1 ns before it rises nor 9 ns after it falls ----
        fire(1, 3, t);
        det_pulse(t_edge(t + 1) - 1.0, 0.6);      // before arm: the channel is gated; not counted
        det_pulse(t_edge(t + 1) + 2.5, 0.6);      // first arm cycle (arming reset): counted
        det_pulse(t_edge(t + 4) + 3.0, 0.6);      // 3 ns after arm falls: counted (DR4)
        det_pulse(t_edge(t + 4) + 9.0, 0.6);      // third cycle after arm falls: not counted
        wait_until_edge(t + 1 + 3 + 3);
        check("window edges: done edge", d_rise, t + 7);
        check("window edges: count at done", count, 2);
        next(3);
        check("window edges: count holds", count, 2);
        finish_window(t, 1, 3);
        window_timing(4, 0);                      // width 0 clears the count of 2 at once

        // ---- det_l edges closer than a clock are all counted ----
        fire(0, 40, t);
        // pairs of 1 ns pulses with rising edges 2 ns apart, at several phases to the clock
        for (k = 0; k < 4; k++) begin
            det_pulse(t_edge(t + 3 + 4 * k) + 0.3 + 0.9 * k, 1.0);
            det_pulse(t_edge(t + 3 + 4 * k) + 2.3 + 0.9 * k, 1.0);
        end
        // a long pulse and a 0.5 ns gap (a photon right after re-arm, DR4)
        det_pulse(t_edge(t + 20) + 0.7, 20.0);
        det_pulse(t_edge(t + 20) + 21.2, 2.0);
        // four rising edges in one clock cycle: 0.5 ns pulses, 0.5 ns gaps
        for (k = 0; k < 4; k++)
            det_pulse(t_edge(t + 30) + 0.1 + 1.0 * k, 0.5);
        wait_until_edge(t + 40 + 4);
        check("edges closer than a clock: all counted", count, 8 + 2 + 4);
        finish_window(t, 0, 40);

        // ---- count saturates at 255 ----
        fire(0, 255, t);
        for (k = 0; k < 300; k++)
            det_pulse(t_edge(t + 1) + 3.0 * k, 1.2);
        wait_until_edge(t + 255 + 4);
        check("saturation: count", count, 255);
        check("saturation: done", done, 1);

        // ---- count and done hold until the next accepted trig ----
        det_pulse(t_edge(n) + 10.0, 1.0);         // after the window: not counted
        fire_ignored(0, 5);                       // in the guard: ignored
        wait_until_edge(t + 255 + GUARD + 40);
        check("hold: count after det_l and an ignored trig", count, 255);
        check("hold: done after det_l and an ignored trig", done, 1);
        fire(3, 2, t);
        check("next trig clears done at its edge", d_fall, t);
        check("next trig clears count at its edge", count, 0);
        wait_until_edge(t + 3 + 2 + 4);
        check("next window: done", done, 1);
        check("next window: count", count, 0);

        report();
        $finish(0);
    end

endmodule
