// Fake Fouref model for the sequencer bench tests

`timescale 1ns/1ps

module fouref_model #(
    parameter real VREF_27C  = 0.5,      // V
    parameter real SLOPE     = 20e-6,    // V/C
    parameter real PRECHARGE = 2e-3,     // V above final while fast is high
    parameter real DIP       = 0.0,      // V below final for DIP_TIME after fast falls
    parameter real DIP_TIME  = 200e-6,   // s
    parameter real TAU_CORE  = 0.5e-3,   // s
    parameter real TAU_FAST  = 2e-6,     // s
    parameter real TAU_FINAL = 1.3e-3,   // s
    parameter real STEP      = 100e-9    // s
) (
    input  real  temp_c,
    input  real  vdd,
    input  logic pd, dis, por, fast,
    input  logic [2:0] trim,
    output real  vref
);

    real final_value, target, tau, released;

    initial begin
        vref = 0.0;
        released = -1.0;
    end

    // mark the pre-charge's release
    always @(negedge fast) released = $realtime * 1e-9;
    always @(posedge pd) released = -1.0;

    // step toward the target of the present phase
    always #(STEP * 1e9) begin
        final_value = VREF_27C + SLOPE * (temp_c - 27.0);
        if (pd) begin
            target = 0.0;
            tau = TAU_CORE;
        end else if (fast) begin
            target = final_value + PRECHARGE;
            tau = TAU_FAST;
        end else if (released >= 0.0 && $realtime * 1e-9 - released < DIP_TIME) begin
            target = final_value - DIP;
            tau = DIP > 0.0 ? TAU_FAST : TAU_FINAL;
        end else begin
            target = final_value;
            tau = released >= 0.0 ? TAU_FINAL : TAU_CORE;
        end
        vref = target + (vref - target) * $exp(-STEP / tau);
    end

endmodule
