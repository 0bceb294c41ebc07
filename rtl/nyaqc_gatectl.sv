// nyaqc_gatectl: gate controller of the nyaqc SPAD channel (architecture.md, Logic).
//
// Timing, counted in rising clk edges (4 ns at 250 MHz). Edge T samples trig.
//   arm rises at edge T + delay (delay 0: the cycle right after the trig cycle) and stays high
//   for width cycles; it falls at edge B = T + delay + width. width 0 opens no window and sets
//   done at edge T.
//   A trig is accepted only when idle: not while a window is pending or open (DR3: arm has no
//   runt) and not during GUARD_CYCLES after arm falls (second review, case 1; see below).
//   An accepted trig clears count and done; both hold until the next accepted trig.
//
// Detection (DR4). Each det_l rising edge advances a 3-bit Gray counter clocked by det_l: the
// toggle flop generalised to three bits, so that several edges closer than a clock are all
// counted (a lone toggle that flips twice in one cycle looks like no change). Gray code changes
// one bit an edge, so the two-flop synchroniser always samples a valid count; the difference
// between successive synchronised values is added (at most 7 edges a cycle; the analog path
// passes pulses and gaps >= 0.5 ns, i.e. <= 4 edges a cycle). rst_n resets the Gray counter
// too, so no phantom edge is counted after reset (DR3).
//
// Count window. A det_l edge in the clock cycle that ends at edge j is added at edge j + 2
// (sync 1 at j, sync 2 at j + 1, difference at j + 2). The window is arm delayed by the
// detection latency of 3 cycles (2 synchroniser cycles + 1 cycle of analog path: lsup, arming
// reset, quench, lsdown), and it also takes the first arm cycle: it adds edges of the cycles
// that end at A + 1 .. B + 1 (A = arm's rising edge). The last of these covers det_l up to one
// clock after arm falls (a photon just before gating reaches det_l ~3 ns after arm falls); the
// first covers a photon during or right after the arming reset, whose det_l comes ~2-3 ns after
// arm rises. While gated the channel makes no ev (DR3), so neither end takes a false count.
// done rises at edge B + 3, with the last addition: count is final when done is high.
//
// Guard (second review, case 1). Disarming clears the analog hold-off, so a window reopened
// right after an avalanche would re-arm the SPAD ~10 ns after onset. The longest dead time is
// code 11 at the slow corner: T_ho 46 ns x 1.15 = 52.9 ns, plus ~5 ns of quench and reset,
// 57.9 ns. GUARD_CYCLES = 15 keeps arm low for >= 15 x 4 ns = 60 ns after it falls, longer than
// 57.9 ns (onset is at most ~0.5 ns after arm falls, re-arm >= ~1 ns after arm rises): a trig
// at edges B + 1 .. B + GUARD_CYCLES - 1 is ignored, one at B + GUARD_CYCLES is accepted.
//
// Reset: rst_n, asynchronous assert, defines every flop, including the det_l clock domain.
`timescale 1ps / 1ps

module nyaqc_gatectl #(
    parameter int unsigned GUARD_CYCLES = 15   // 60 ns at 4 ns >= 57.9 ns longest dead time
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic [7:0] delay,
    input  logic [7:0] width,
    input  logic       det_l,
    output logic       arm,
    output logic [7:0] count,
    output logic       done
);

    // The guard must also cover the 3-cycle count pipeline after arm falls.
    initial begin
        if (GUARD_CYCLES < 3 || GUARD_CYCLES > 255)
            $fatal(1, "nyaqc_gatectl: GUARD_CYCLES must be 3..255");
    end

    function automatic logic [2:0] gray2bin(input logic [2:0] g);
        gray2bin = {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
    endfunction

    function automatic logic [2:0] bin2gray(input logic [2:0] b);
        bin2gray = b ^ (b >> 1);
    endfunction

    // ---- det_l clock domain: Gray counter of rising edges ----
    logic [2:0] det_gray;
    always_ff @(posedge det_l or negedge rst_n) begin
        if (!rst_n) det_gray <= 3'd0;
        else        det_gray <= bin2gray(gray2bin(det_gray) + 3'd1);
    end

    // ---- clk domain ----
    typedef enum logic [1:0] {IDLE, PEND, OPEN, GUARD} state_t;
    state_t     state;
    logic [7:0] cnt;          // cycles left in PEND, OPEN or GUARD
    logic [7:0] width_q;      // width taken at the trig
    logic [2:0] sync1, sync2; // two-flop synchroniser of det_gray
    logic [2:0] seen_bin;     // synchronised count already taken, in binary
    logic [3:1] arm_d;        // arm_d[k]: arm delayed by k cycles

    wire  [2:0] sync_bin = gray2bin(sync2);
    wire  [2:0] edges    = sync_bin - seen_bin;          // det_l edges since the last cycle
    wire        window   = arm_d[2] | arm_d[3];              // count window (see header)
    wire  [8:0] sum      = {1'b0, count} + {6'd0, edges};
    wire        accept   = trig && (state == IDLE);

    // pipelines: det_gray synchronised, and arm delayed by 1, 2 and 3 cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1    <= 3'd0;
            sync2    <= 3'd0;
            seen_bin <= 3'd0;
            arm_d    <= 3'd0;
        end else begin
            sync1    <= det_gray;
            sync2    <= sync1;
            seen_bin <= sync_bin;
            arm_d    <= {arm_d[2:1], arm};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            cnt     <= 8'd0;
            width_q <= 8'd0;
            arm     <= 1'b0;
            count   <= 8'd0;
            done    <= 1'b0;
        end else begin
            // counting: saturate at 255
            if (window)
                count <= sum[8] ? 8'd255 : sum[7:0];
            // window closed and last edge added: count is final
            if (arm_d[3] && !arm_d[2])
                done <= 1'b1;

            case (state)
                IDLE: if (accept) begin
                    count   <= 8'd0;
                    done    <= (width == 8'd0);
                    width_q <= width;
                    if (width == 8'd0) begin
                        state <= IDLE;
                    end else if (delay == 8'd0) begin
                        arm   <= 1'b1;
                        cnt   <= width;
                        state <= OPEN;
                    end else begin
                        cnt   <= delay;
                        state <= PEND;
                    end
                end
                PEND: if (cnt == 8'd1) begin
                    arm   <= 1'b1;
                    cnt   <= width_q;
                    state <= OPEN;
                end else begin
                    cnt <= cnt - 8'd1;
                end
                OPEN: if (cnt == 8'd1) begin
                    arm   <= 1'b0;
                    cnt   <= 8'(GUARD_CYCLES - 1);   // idle at edge B + GUARD_CYCLES - 1
                    state <= GUARD;
                end else begin
                    cnt <= cnt - 8'd1;
                end
                GUARD: if (cnt == 8'd1) begin
                    state <= IDLE;
                end else begin
                    cnt <= cnt - 8'd1;
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
