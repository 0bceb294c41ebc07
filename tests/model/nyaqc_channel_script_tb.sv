// nyaqc_channel_script_tb: drives model/nyaqc_channel.sv from a script, for tests/test_model.py.
// The model's parameters are this top's (set with -P / -G by the test). +script=FILE holds one
// action a line, in time order:
//   T arm 0|1      T photon      T code N      T vddh V      T iref A
// (T in ns). Prints each det_l edge as `edge T V` and each event the model starts as
// `event N ONSET BLIND_END REARM QUENCH` (ns), then `end`.
`timescale 1ns / 1ps

module nyaqc_channel_script_tb;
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

    logic det_q = 1'b0;
    real  now = 0.0;
    always @(det_l) begin
        if (det_l !== det_q) begin
            now = $realtime;
            $display("edge %.4f %b", now, det_l);
            det_q = det_l;
        end
    end

    always @(dut.events)
        if (dut.events > 0) $display("event %0d %.4f %.4f %.4f %.4f", dut.events, dut.ev_onset, dut.ev_blind_end, dut.ev_rearm,
                                   dut.ev_quench);

    string  script, action;
    integer fd = 0;
    real    t = 0.0, value = 0.0;

    initial begin
        if (!$value$plusargs("script=%s", script))
            $fatal(1, "nyaqc_channel_script_tb: +script=FILE is required");
        fd = $fopen(script, "r");
        if (fd == 0)
            $fatal(1, "nyaqc_channel_script_tb: can't read %s", script);
        while ($fscanf(fd, "%f %s", t, action) == 2) begin
            if (t - $realtime > 0.0005)
                #(t - $realtime);
            if (action == "photon") begin
                photon = 1'b1;
                #0.001 photon = 1'b0;
            end else begin
                if ($fscanf(fd, "%f", value) != 1)
                    $fatal(1, "nyaqc_channel_script_tb: %s needs a value", action);
                if (action == "arm")
                    arm = (value != 0.0);
                else if (action == "code")
                    code = 2'($rtoi(value));
                else if (action == "vddh")
                    vddh = value;
                else if (action == "iref")
                    iref = value;
                else
                    $fatal(1, "nyaqc_channel_script_tb: unknown action %s", action);
            end
        end
        $fclose(fd);
        #200;
        $display("end");
        $finish;
    end

endmodule
