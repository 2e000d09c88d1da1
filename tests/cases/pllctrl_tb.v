// =============================================================================
// tests/cases/pllctrl_tb.v   Controller against a schedule of resetb and ld
// =============================================================================
// Prints "NAME EDGE VALUE PHASE" at every change of an output, with EDGE the count of
// clock edges since time 0 and PHASE the time since that edge in whole ns, and "end EDGE"
// last. Edge k comes at 10 k - 5 ns, and every stimulus
// is placed at an absolute time after its edge. ld changes 0.3 ns after an edge, as the
// PFD's count does. The expected trace is in tests/test_pllctrl.py.

`timescale 1ns / 1ps

module pllctrl_tb;
    reg clk = 0, rstn = 1, ld = 0;
    wire pre, dis, pfd_rstn, div_rstn, lock, sleep;
    integer edge_count = 0;

    pllctrl dut (.clk(clk), .rstn(rstn), .ld(ld), .pre(pre), .dis(dis), .pfd_rstn(pfd_rstn),
                 .div_rstn(div_rstn), .lock(lock), .sleep(sleep));

    always #5 clk = ~clk;
    always @(posedge clk) edge_count = edge_count + 1;
    always @(pre)      $display("pre %0d %b %0d", edge_count, pre, phase(0));
    always @(dis)      $display("dis %0d %b %0d", edge_count, dis, phase(0));
    always @(pfd_rstn) $display("pfd_rstn %0d %b %0d", edge_count, pfd_rstn, phase(0));
    always @(div_rstn) $display("div_rstn %0d %b %0d", edge_count, div_rstn, phase(0));
    always @(lock)     $display("lock %0d %b %0d", edge_count, lock, phase(0));
    always @(sleep)    $display("sleep %0d %b %0d", edge_count, sleep, phase(0));

    function integer phase(input integer unused);
        phase = $rtoi($realtime - (10.0 * edge_count - 5.0) + 0.5);
    endfunction

    task after_edge(input integer k, input real delay);
        #(10.0 * k - 5.0 + delay - $realtime);
    endtask

    initial begin
        // power-up: resetb falls before the first edge and rises between edges 2 and 3
        #1  rstn = 0;
        #22 rstn = 1;

        // a detector high during precharge is not a lock
        after_edge(30, 0.3);  ld = 1;
        after_edge(40, 0.3);  ld = 0;

        // lock, a lost lock, lock again
        after_edge(100, 0.3); ld = 1;
        after_edge(150, 0.3); ld = 0;
        after_edge(220, 0.3); ld = 1;

        // resetb low for one reference period while locked
        after_edge(250, 3);   rstn = 0; ld = 0;
        after_edge(251, 3);   rstn = 1;
        after_edge(400, 0.3); ld = 1;

        // a 2 ns resetb pulse between edges
        after_edge(450, 2);   rstn = 0; ld = 0;
        #2                    rstn = 1;
        after_edge(600, 1);
        $display("end %0d", edge_count);
        $finish;
    end
endmodule
