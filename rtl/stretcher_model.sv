`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// stretcher_model.sv : behavioural ramp stretcher for the logic benches
// ---------------------------------------------------------------------------
module stretcher_model #(
    parameter real RISE  = 3.0,
    parameter real DELAY = 10.0
) (
    input  logic hit,
    output logic str
);
    real     v = 0.0;      // ramp, in ns of HIT
    realtime t_last = 0.0;
    realtime t_end = 0.0;
    bit      pending = 0;

    initial str = 1'b0;

    always @(posedge hit) begin
        v = v - ($realtime - t_last) / 32.0;
        if (v < 0.0) v = 0.0;
        t_last  = $realtime;
        pending = 0;
        str <= #(RISE) 1'b1;
    end

    always @(negedge hit) begin
        v       = v + ($realtime - t_last);
        t_last  = $realtime;
        t_end   = $realtime + 32.0 * v + DELAY;
        pending = 1;
    end

    initial forever begin
        wait (pending);
        if (t_end - $realtime < 0.0005) begin
            str     = 1'b0;
            pending = 0;
            v       = 0.0;
        end else begin
            #(t_end - $realtime);
        end
    end
endmodule
