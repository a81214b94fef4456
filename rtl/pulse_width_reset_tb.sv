`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// pulse_width_reset_tb.sv : reset test of the digitizer logic
// ---------------------------------------------------------------------------
module pulse_width_reset_tb;
    logic clk = 0, rst = 1'bx, hit = 1'bx, hit_drv = 0, str_x = 1'bx;
    logic str_m;
    wire  str;
    logic [7:0] width;
    logic done;
    int   unknown = 0, samples = 0;
    bit   watch = 0, use_model = 0;
    int   seed = 32'h0bad_5eed;

    always #10 clk = ~clk;

    stretcher_model #(.RISE(3.0), .DELAY(10.0)) u_str (.hit(hit_drv), .str(str_m));
    assign str = use_model ? str_m : str_x;

    pulse_width dut (.clk, .rst, .hit, .str, .width, .done);

    task automatic sample();
        samples++;
        if ((^{width, done}) === 1'bx) begin  // any X or Z bit makes the XOR X
            unknown++;
            if (unknown <= 10)
                $display("unknown output at %.3f ns: width=%b done=%b", $realtime, width, done);
        end
    endtask

    always @(negedge clk) if (watch) sample();

    initial begin
        // Power-up: inputs X, then toggling at random, RST still X.
        #35;
        repeat (20) begin
            #(3 + $unsigned($random(seed)) % 9);
            hit   = $random(seed);
            str_x = $random(seed);
            rst   = ($unsigned($random(seed)) % 3 == 0) ? 1'bx : 1'b0;
        end
        // Assert RST while the inputs keep toggling (and are X at first).
        hit = 1'bx; str_x = 1'bx;
        #2.3 rst = 1;
        #1 watch = 1; sample();
        repeat (10) begin
            #(3 + $unsigned($random(seed)) % 9);
            hit   = $random(seed);
            str_x = $random(seed);
        end
        // Hand HIT and STR to the stretcher model, release RST mid-cycle.
        hit = 0; hit_drv = 0; use_model = 1;
        #50 rst = 0;
        // A few measurements, each ended by a reset.
        repeat (4) begin
            #(40 + ($unsigned($random(seed)) % 20000) / 1000.0);
            hit_drv = 1; hit = 1;
            #(10 + $unsigned($random(seed)) % 140);
            hit_drv = 0; hit = 0;
            wait (done === 1'b1);
            #100;
            #(($unsigned($random(seed)) % 20000) / 1000.0) rst = 1;
            #1 sample();
            #45 rst = 0;
        end
        #200;
        if (samples < 100) unknown += 1000;  // the bench did not run as meant
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

    initial begin
        #2_000_000;
        $display("unknown_outputs = %0d", unknown + 1000);
        $finish(0);
    end
endmodule
