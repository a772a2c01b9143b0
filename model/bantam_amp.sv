// ---------------------------------------------------------------------------
// bantam_amp.sv   sampled switched op-amp stage of the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The stage settles during cycles 4 to 14 of each half-period, and the
// low-pass tracks its output while LA is high and keeps what it held when
// LA falls. The stage is therefore read at each clock edge in LA, the last
// one being the edge at which LA falls, before the low-pass updates on that
// fall. In a half-period with PH1 the op-amp's own errors add to the
// input, in one with PH2 they subtract.
module bantam_amp #(
    parameter real GAIN     = 20.0,
    parameter real K3       = 0.0,
    parameter real VOS      = 0.0,
    parameter real VOS_CHOP = 0.0,
    parameter real VN       = 100e-9,
    parameter real PS_AMP   = 0.0,
    parameter real VDD_NOM  = 1.8,
    parameter int  SEED     = 1
) (
    input  logic clk,
    input  logic la,
    input  logic p1,
    input  real  vdd,
    input  real  vin,
    output real  vout
);

    localparam real TWO_PI = 6.283185307179586;

    integer seed = SEED;
    real    clock_period = 0.0;
    real    last_edge = -1.0;
    real    chop, sigma, noise, referred;

    initial vout = 0.0;

    // Uniform on (0, 1) from the seeded generator, then Box-Muller.
    function real uniform();
        uniform = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    function real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
    endfunction

    always @(posedge clk) begin
        if (last_edge >= 0.0)
            clock_period = ($realtime - last_edge) * 1e-9;
        last_edge = $realtime;
    end

    // White noise of density VN sampled once a half-period of 16 cycles
    // has the variance VN^2 / (2 T).
    always @(posedge clk) if (la) begin
        chop  = p1 ? 1.0 : -1.0;
        sigma = VN * $sqrt(1.0 / (2.0 * 16.0 * clock_period));
        noise = sigma * gaussian();
        referred = vin + VOS + chop * (VOS_CHOP + PS_AMP * (vdd - VDD_NOM)) + noise;
        vout  = GAIN * (referred + K3 * referred * referred * referred);
    end

endmodule
