// ---------------------------------------------------------------------------
// bantam_model_tb.sv   stimulus and output record of the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module bantam_model_tb;

    // model parameters, set with iverilog -P by model/bench.py
    parameter real GAIN     = 20.0;
    parameter real K3       = 0.0;
    parameter real VOS      = 0.0;
    parameter real VOS_CHOP = 0.0;
    parameter real VN       = 0.0;
    parameter real PS_AMP   = 0.0;
    parameter real PS_LPF   = 0.0;
    parameter real VDD_NOM  = 1.8;
    parameter real LPF_A1   = 0.0;
    parameter real LPF_A2   = 0.0;
    parameter real LPF_B0   = 1.0;
    parameter real LPF_B1   = 0.0;
    parameter real LPF_B2   = 0.0;
    parameter real LPF_C    = 0.0;
    parameter int  SEED     = 1;

    localparam real CLK_PERIOD = 156.25;        // ns, 6.4 MHz
    localparam real RELEASE    = 1000.0;        // ns, RST_N released as in the benches
    localparam real TWO_PI     = 6.283185307179586;

    // ------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------

    real    stop_s, first_s, every_s, vcm;
    real    sine_amp, sine_hz, ripple_amp, ripple_hz;
    integer az_sel;
    string  out_name, pwl_name;

    real    pwl_time[$];
    real    pwl_value[$];

    // printed for model/bench.py, which checks them against what it set
    initial begin
        $display("GAIN = %.9e", GAIN);
        $display("K3 = %.9e", K3);
        $display("VOS = %.9e", VOS);
        $display("VOS_CHOP = %.9e", VOS_CHOP);
        $display("VN = %.9e", VN);
        $display("PS_AMP = %.9e", PS_AMP);
        $display("PS_LPF = %.9e", PS_LPF);
        $display("VDD_NOM = %.9e", VDD_NOM);
        $display("LPF_A1 = %.9e", LPF_A1);
        $display("LPF_A2 = %.9e", LPF_A2);
        $display("LPF_B0 = %.9e", LPF_B0);
        $display("LPF_B1 = %.9e", LPF_B1);
        $display("LPF_B2 = %.9e", LPF_B2);
        $display("LPF_C = %.9e", LPF_C);
        $display("SEED = %0d", SEED);
    end

    initial begin
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "+out=FILE is missing");
        if (!$value$plusargs("stop=%f", stop_s)) $fatal(1, "+stop=SECONDS is missing");
        if (!$value$plusargs("first=%f", first_s)) first_s = 12.421875e-6;
        if (!$value$plusargs("every=%f", every_s)) every_s = 2.5e-6;
        if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.1;
        if (!$value$plusargs("sine_amp=%f", sine_amp)) sine_amp = 0.0;
        if (!$value$plusargs("sine_hz=%f", sine_hz)) sine_hz = 1e3;
        if (!$value$plusargs("ripple_amp=%f", ripple_amp)) ripple_amp = 0.0;
        if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 10e3;
        if (!$value$plusargs("az_sel=%d", az_sel)) az_sel = 0;
        if ($value$plusargs("pwl=%s", pwl_name)) read_pwl(pwl_name);
    end

    task automatic read_pwl(input string name);
        integer file, count;
        real t, v;
        file = $fopen(name, "r");
        if (file == 0) $fatal(1, "cannot open %s", name);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", t, v);
            if (count == 2) begin
                pwl_time.push_back(t);
                pwl_value.push_back(v);
            end else if (count != -1) begin
                $fatal(1, "%s: unreadable line", name);
            end
        end
        $fclose(file);
        if (pwl_time.size() < 1) $fatal(1, "%s holds no points", name);
    endtask

    function automatic real pwl_at(input real t);
        int i;
        if (pwl_time.size() == 0) return 0.0;
        if (t <= pwl_time[0]) return pwl_value[0];
        for (i = 1; i < pwl_time.size(); i++)
            if (t < pwl_time[i])
                return pwl_value[i-1] + (pwl_value[i] - pwl_value[i-1]) *
                       (t - pwl_time[i-1]) / (pwl_time[i] - pwl_time[i-1]);
        return pwl_value[pwl_time.size()-1];
    endfunction

    // ------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------

    real  vdd, vss = 0.0, inp, inn, outp, outn, ibias = 5e-6;
    logic clk = 1'b0, rst_n = 1'b0;
    logic ready, hold;
    real  vdiff;

    bantam_model #(
        .GAIN     (GAIN),
        .K3       (K3),
        .VOS      (VOS),
        .VOS_CHOP (VOS_CHOP),
        .VN       (VN),
        .PS_AMP   (PS_AMP),
        .PS_LPF   (PS_LPF),
        .VDD_NOM  (VDD_NOM),
        .LPF_A1   (LPF_A1),
        .LPF_A2   (LPF_A2),
        .LPF_B0   (LPF_B0),
        .LPF_B1   (LPF_B1),
        .LPF_B2   (LPF_B2),
        .LPF_C    (LPF_C),
        .SEED     (SEED)
    ) dut (
        .vdd     (vdd),
        .vss     (vss),
        .inp     (inp),
        .inn     (inn),
        .outp    (outp),
        .outn    (outn),
        .ibias   (ibias),
        .clk     (clk),
        .rst_n   (rst_n),
        .az_sel1 (az_sel[1]),
        .az_sel0 (az_sel[0]),
        .ready   (ready),
        .hold    (hold)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    initial #(RELEASE) rst_n = 1'b1;

    // Inputs move 1 ns after each clock edge, so that no sample races them.
    task automatic drive_inputs();
        real t;
        t = $realtime * 1e-9;
        vdiff = pwl_at(t) + sine_amp * $sin(TWO_PI * sine_hz * t);
        inp = vcm + vdiff / 2.0;
        inn = vcm - vdiff / 2.0;
        vdd = VDD_NOM + ripple_amp * $sin(TWO_PI * ripple_hz * t);
    endtask

    initial drive_inputs();

    always @(clk) begin
        #1;
        drive_inputs();
    end

    // ------------------------------------------------------------------
    // Record, one line per sampling instant
    // ------------------------------------------------------------------

    initial begin
        integer file, n;
        real t;
        #0;
        file = $fopen(out_name, "w");
        if (file == 0) $fatal(1, "cannot open %s", out_name);
        // instants from their index, so that no rounding adds up and a
        // stop on the grid is always recorded
        n = 0;
        t = first_s;
        while (t <= stop_s + 1e-6 * every_s) begin
            #(t * 1e9 - $realtime);
            $fwrite(file, "%.9e %.9e %.9e\n", t, outp - outn, vdiff);
            n = n + 1;
            t = first_s + n * every_s;
        end
        $fclose(file);
        $finish;
    end

endmodule
