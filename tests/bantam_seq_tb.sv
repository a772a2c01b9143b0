// ---------------------------------------------------------------------------
// bantam_seq_tb.sv   phase order and non-overlap of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module bantam_seq_tb;

    localparam real PERIOD = 156.25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] az_sel = 2'd0;
    logic       p1, p2, e1, e2, rst, inz, ins, la, lb, az, azs, hold, ready;

    bantam_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // ------------------------------------------------------------------
    // Exclusions, sampled every quarter cycle
    // ------------------------------------------------------------------

    always #(PERIOD / 4) if (rst_n) begin
        check(!(p1 && p2), "P1 and P2 overlap");
        check(!(e1 && e2), "E1 and E2 overlap");
        check(!e1 || p1, "E1 outside P1");
        check(!e2 || p2, "E2 outside P2");
        check(!(rst && (e1 || e2)), "reset while a buffer drives");
        check(!rst || p1 || p2, "reset with the choppers open");
        check(!(inz && ins), "INZ and INS overlap");
        check(!(la && lb), "LA and LB overlap");
        check(!(az && (p1 || p2 || rst || la || lb)), "autozero during chopping");
        check(!azs || az, "AZS outside AZ");
        check(!(la && (rst || inz)), "low-pass samples during reset");
        check(hold == az || !az, "HOLD low in a window");
    end

    // ------------------------------------------------------------------
    // Edges of each phase, in cycles from the start of the run
    // ------------------------------------------------------------------

    real p1_rise, e1_rise, rst_fall, ins_rise, la_rise, la_fall, az_rise, az_fall, next_az_rise;
    int windows = 0;

    always @(posedge p1) p1_rise = $realtime;
    always @(posedge e1) e1_rise = $realtime;
    always @(negedge rst) rst_fall = $realtime;
    always @(posedge ins) ins_rise = $realtime;
    always @(posedge la) la_rise = $realtime;
    always @(negedge la) la_fall = $realtime;
    always @(posedge az) begin
        if (windows == 1)
            next_az_rise = $realtime;
        else
            az_rise = $realtime;
        windows++;
    end
    always @(negedge az) if (windows == 1) az_fall = $realtime;

    initial begin
        #(3.3 * PERIOD) rst_n = 1'b1;

        // one ordinary half-period after the first window
        wait (windows == 1);
        @(posedge p1);
        @(negedge la);
        check(rst_fall - p1_rise > 1.4 * PERIOD && rst_fall - p1_rise < 1.6 * PERIOD, "reset lasts cycles 1 to 2");
        check(e1_rise - p1_rise > 2.9 * PERIOD && e1_rise - p1_rise < 3.1 * PERIOD, "buffers on in cycle 4");
        check(ins_rise - p1_rise > 3.9 * PERIOD && ins_rise - p1_rise < 4.1 * PERIOD, "Cin on INP in cycle 5");
        check(la_rise - p1_rise > 8.9 * PERIOD && la_rise - p1_rise < 9.1 * PERIOD, "low-pass samples from cycle 10");
        check(la_fall - p1_rise > 13.4 * PERIOD && la_fall - p1_rise < 13.6 * PERIOD, "low-pass sample ends after cycle 14");
        check(az_fall - az_rise > 59.4 * PERIOD && az_fall - az_rise < 59.6 * PERIOD, "window of 60 cycles");
        check(!ready, "READY before the low-pass settles");

        // the next window comes 64 chop periods later with AZ_SEL = 0
        wait (windows == 2);
        check(next_az_rise - az_rise > 64 * 32 * PERIOD - 1 && next_az_rise - az_rise < 64 * 32 * PERIOD + 1,
               "window every 64 chop periods");
        check(ready, "READY after the first window and settling");

        $display("bantam_seq_tb: %0d checks, %0d failures", checks, failures);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    initial begin
        #(70 * 32 * PERIOD);
        $display("bantam_seq_tb: timed out");
        $display("%0d passed, %0d failed", checks - failures, failures + 1);
        $finish;
    end

endmodule
