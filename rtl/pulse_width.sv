`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// pulse_width.sv : pulse-width digitizer logic
// ---------------------------------------------------------------------------
module pulse_width #(
    parameter int OFFSET = 0
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       hit,
    input  logic       str,
    output logic [7:0] width,
    output logic       done
);
    typedef enum logic [1:0] {ARMED = 2'd0, COUNT = 2'd1, HOLD = 2'd2} state_t;

    logic       rst_q1, rst_q2;
    logic       hit_q1, hit_q2, hit_q3;
    logic       str_q1, str_q2, str_q3;
    logic [7:0] count;
    state_t     state;

    // Reset: asserted at once, released two clocks after RST falls.
    always_ff @(posedge clk or posedge rst)
        if (rst) {rst_q2, rst_q1} <= 2'b11;
        else     {rst_q2, rst_q1} <= {rst_q1, 1'b0};

    // Input synchronisers, equal for HIT and STR; the third flops only find
    // the edges. STR's reset to 1 keeps a STR already high at the release of
    // the reset from reading as a rise.
    always_ff @(posedge clk or posedge rst_q2)
        if (rst_q2) begin
            {hit_q3, hit_q2, hit_q1} <= 3'b000;
            {str_q3, str_q2, str_q1} <= 3'b111;
        end else begin
            {hit_q3, hit_q2, hit_q1} <= {hit_q2, hit_q1, hit};
            {str_q3, str_q2, str_q1} <= {str_q2, str_q1, str};
        end

    wire hit_fall = hit_q3 & ~hit_q2;
    wire str_rise = str_q2 & ~str_q3;
    wire [7:0] count_next = (count == 8'd255) ? count : count + 8'd1;

    always_ff @(posedge clk or posedge rst_q2)
        if (rst_q2) begin
            state <= ARMED;
            count <= '0;
            width <= '0;
            done  <= 1'b0;
        end else begin
            case (state)
                ARMED:
                    if (hit_fall || (str_rise && !hit_q2)) begin
                        // The clock that sees HIT low already counts.
                        count <= str_q2 ? 8'd1 : 8'd0;
                        state <= COUNT;
                    end
                COUNT:
                    if (str_q2) begin
                        count <= count_next;
                    end else begin
                        // A saturated count stays 255, never a valid code.
                        width <= (count == 8'd255) ? count
                               : (count > 8'(OFFSET)) ? count - 8'(OFFSET) : 8'd0;
                        done  <= 1'b1;
                        state <= HOLD;
                    end
                default: ;  // HOLD until reset
            endcase
        end
endmodule
