// =============================================================================
// tests/cases/lockdet_tb.v   Count of lockdet against a schedule of flags
// =============================================================================
// Prints "ld EDGE VALUE" at every change of ld, with EDGE the count of clock edges since
// rstn rose. Schedule: 70 periods inside, one period outside (fup), 70 inside, one outside
// (fdn), 70 inside, then 70 periods with fup and fdn set in turn.

`timescale 1ns / 1ps

module lockdet_tb;
    reg clk = 0, rstn = 0, fup = 0, fdn = 0;
    wire ld;
    integer edge_count = 0;
    integer period;

    lockdet dut (.clk(clk), .rstn(rstn), .fup(fup), .fdn(fdn), .ld(ld));

    always #5 clk = ~clk;
    always @(posedge clk) if (rstn) edge_count = edge_count + 1;
    always @(ld) $display("ld %0d %b", edge_count, ld);

    // flags change half a period after each edge, as the window flops do
    task hold(input up, input dn, input integer count);
        integer k;
        for (k = 0; k < count; k = k + 1) begin
            @(negedge clk);
            fup = up;
            fdn = dn;
        end
    endtask

    initial begin
        #23 rstn = 1;
        @(posedge clk);
        hold(0, 0, 70);
        hold(1, 0, 1);
        hold(0, 0, 70);
        hold(0, 1, 1);
        hold(0, 0, 70);
        for (period = 0; period < 35; period = period + 1) begin
            hold(1, 0, 1);
            hold(0, 1, 1);
        end
        @(posedge clk);
        $display("end %0d", edge_count);
        $finish;
    end
endmodule
