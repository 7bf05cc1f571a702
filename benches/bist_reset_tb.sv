// ---------------------------------------------------------------------------
// bist_reset_tb.sv         Known outputs of the self-test after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module bist_reset_tb;

    localparam real PERIOD_NS = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] dout = 16'h0000;
    logic [3:0]  ra, wa, fail_addr, fail_bit;
    logic        re, we, done, pass, fail;
    logic [15:0] din;

    always #(PERIOD_NS / 2) clk = ~clk;

    illum_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start),
        .ra(ra), .re(re), .wa(wa), .we(we), .din(din), .dout(dout),
        .done(done), .pass(pass), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit));

    int total = 0;

    task automatic sample(input string name);
        int unknown;
        unknown = $countbits({ra, re, wa, we, din, done, pass, fail, fail_addr, fail_bit}, 'x, 'z);
        $display("sample %s unknown_bits %0d", name, unknown);
        total += unknown;
    endtask

    initial begin
        // Registers start unknown, and reset is asserted between edges
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b0;
        #1 sample("asserted");

        repeat (3) @(posedge clk);
        #1 sample("held");

        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 sample("released");

        $display("reset_unknown_bits %0d", total);
        $display("end of bench");
        $finish;
    end

endmodule
