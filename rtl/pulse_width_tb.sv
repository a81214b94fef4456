`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// pulse_width_tb.sv : self-checking testbench of the digitizer logic
// ---------------------------------------------------------------------------
module pulse_width_tb;
    localparam real DELAY  = 10.0;         // stretcher's fixed delay, ns
    localparam real TCLK   = 20.0;
    localparam int  OFF2   = 3;            // OFFSET of the second instance

    logic clk = 0, rst = 1, hit = 0;
    logic str;
    logic [7:0] width, width2;
    logic done, done2;
    int   failures = 0;
    int   checks = 0;
    int   seed = 32'h0c3a_5eed;
    bit   finished = 0;

    always #(TCLK / 2) clk = ~clk;

    stretcher_model #(.RISE(3.0), .DELAY(DELAY)) u_str (.hit(hit), .str(str));
    pulse_width                       dut  (.clk, .rst, .hit, .str, .width(width),  .done(done));
    pulse_width #(.OFFSET(OFF2))      dut2 (.clk, .rst, .hit, .str, .width(width2), .done(done2));

    function automatic int urand(int n);
        return $unsigned($random(seed)) % n;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic do_reset();
        #(urand(20000) / 1000.0);
        rst = 1;
        #1;
        check(width === 0 && done === 0 && width2 === 0 && done2 === 0,
              $sformatf("rst does not clear at once: width=%0d done=%b", width, done));
        #(40 + urand(20000) / 1000.0);
        rst = 0;
        repeat (4) @(posedge clk);
        #1;
        check(width === 0 && done === 0, "outputs not cleared after reset");
    endtask

    // HIT pulse of w ns at a random phase; returns the time HIT fell.
    task automatic pulse(input real w, output realtime t_fall);
        #(urand(20000) / 1000.0);
        hit = 1;
        #(w);
        hit = 0;
        t_fall = $realtime;
    endtask

    task automatic wait_done(input real timeout, output bit ok);
        ok = 0;
        fork : wd
            begin wait (done === 1'b1 && done2 === 1'b1); ok = 1; end
            begin #(timeout); end
        join_any
        disable wd;
    endtask

    // Compare one instance's width with the expected count x (exact).
    task automatic check_width(input int got, input real x, input int offs, input string tag);
        real expv;
        expv = x - offs;
        if (expv > 255.0 - offs) expv = 255.0 - offs;
        if (expv < 0.0) expv = 0.0;
        check((got - expv) <= 1.0 && (expv - got) <= 1.0,
              $sformatf("%s: width=%0d expected %.2f", tag, got, expv));
    endtask

    // One measurement: W = n * 0.625 ns.
    task automatic measure(input int n);
        realtime t_fall;
        real     w, x, ref_n;
        bit      ok;
        logic [7:0] w1, w2;
        w = n * 0.625;
        do_reset();
        pulse(w, t_fall);
        // done stays low while STR is high
        @(negedge str);
        check(done === 0 && done2 === 0, $sformatf("W=%.3f: done before STR fell", w));
        wait_done(3 * TCLK + 1.0, ok);
        check(ok, $sformatf("W=%.3f: done not set within 3 clocks of STR's fall", w));
        // |width - round(W/0.625) - expected offset| <= 1
        ref_n = $floor(w / 0.625 + 0.5);
        x = ref_n + DELAY / TCLK;
        check_width(width, x, 0, $sformatf("W=%.3f", w));
        check_width(width2, x, OFF2, $sformatf("W=%.3f OFFSET=%0d", w, OFF2));
        // width and done hold, and a later HIT is ignored
        w1 = width; w2 = width2;
        #(200.0);
        pulse(20.0 + urand(100), t_fall);
        @(negedge str);
        repeat (5) @(posedge clk);
        check(width === w1 && done === 1 && width2 === w2 && done2 === 1,
              $sformatf("W=%.3f: a later HIT changed width/done (%0d -> %0d)", w, w1, width));
    endtask

    initial begin
        realtime tf1, tf2;
        real w1, w2, ta, x;
        bit ok;
        int n;

        #(7.3);
        // Random widths, 10..150 ns
        repeat (150) measure(16 + urand(225));
        // Edges of the range
        measure(16);
        measure(240);

        // Saturation at 255 (W = 200 ns and 300 ns)
        for (int i = 0; i < 2; i++) begin
            n = (i == 0) ? 320 : 480;
            do_reset();
            pulse(n * 0.625, tf1);
            wait_done(32 * n * 0.625 + DELAY + 4 * TCLK, ok);
            check(ok, "saturation: no done");
            check(width === 8'd255, $sformatf("saturation: width=%0d, expected 255", width));
            check(width2 === 8'd255, $sformatf("saturation: width2=%0d, expected 255 despite OFFSET", width2));
        end

        // Clamp at zero: count of 2..3 with OFFSET = 3
        do_reset();
        pulse(1.25, tf1);
        wait_done(32 * 1.25 + DELAY + 4 * TCLK, ok);
        check(ok && width2 === 0, $sformatf("clamp: width2=%0d, expected 0", width2));
        check_width(width, 2.5, 0, "short pulse");

        // A second HIT during the discharge is ignored: the count runs from
        // the first HIT's fall to STR's fall, which the second HIT delays.
        repeat (10) begin
            w1 = (16 + urand(100)) * 0.625;
            w2 = (16 + urand(40)) * 0.625;
            ta = 40.0 + urand(1000) * 0.001 * (32 * w1 - 80.0);
            do_reset();
            pulse(w1, tf1);
            #(ta);
            hit = 1; #(w2); hit = 0;
            repeat (4) @(posedge clk);
            check(done === 0, "second HIT: done set at its fall");
            wait_done(32 * (w1 + w2) + DELAY + 4 * TCLK, ok);
            check(ok, "second HIT: no done");
            x = (32 * (w1 + w2) + w2 + DELAY) / TCLK;
            check_width(width, x, 0, $sformatf("second HIT W1=%.3f W2=%.3f", w1, w2));
        end

        // rst clears a held result
        do_reset();
        pulse(50.0, tf1);
        wait_done(32 * 50.0 + DELAY + 4 * TCLK, ok);
        check(ok && width !== 0, "before rst: no result");
        do_reset();

        if (checks < 100) failures++;
        finished = 1;
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(5_000_000);
        if (!finished) $display("failures = %0d", failures + 1000);
        $finish(0);
    end
endmodule
