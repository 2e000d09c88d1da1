// =============================================================================
// tests/cases/pllctrl_pfd_tb.v  Controller with a tri-state PFD, restart pairing
// =============================================================================
// The PFD is a model of the pfd cell's phase detector: two flops set by the reference and
// divider edges and cleared, 0.3 ns after both are set, or by the controller's pfd_rstn,
// which reaches them 0.33 ns late. The divider starts with the PFD, as the divider cell
// restarts in step, and its edge follows every reference edge by LAG_PS from the first
// reference edge after the release (a negative lag leads that edge). ld
// rises after edge 80 and falls after edge 100, which makes the controller restart the
// PFD. Prints "pulse up|dn EDGE WIDTH_PS" for every pulse that ends after edge 95, and
// "end EDGE" last.

`timescale 1ns / 1ps

module pllctrl_pfd_tb;
    reg clk = 0, div = 0, rstn = 0, ld = 0;
    reg up = 0, dn = 0;
    wire pre, dis, pfd_rstn, div_rstn, lock, sleep, both_late, reset_late;
    integer edge_count = 0;
    real up_rise, dn_rise;

    pllctrl dut (.clk(clk), .rstn(rstn), .ld(ld), .pre(pre), .dis(dis), .pfd_rstn(pfd_rstn),
                 .div_rstn(div_rstn), .lock(lock), .sleep(sleep));

    // phase detector
    assign #0.3 both_late = up & dn;
    assign #0.33 reset_late = pfd_rstn;
    wire clear = ~reset_late | both_late;
    always @(posedge clk or posedge clear) up <= clear ? 1'b0 : 1'b1;
    always @(posedge div or posedge clear) dn <= clear ? 1'b0 : 1'b1;

    // stimulus: edge k at 10 k - 5 ns, the divider edge a lag after it or a lead before the next
    localparam real DELAY = `LAG_PS >= 0 ? `LAG_PS / 1000.0 : 10.0 + `LAG_PS / 1000.0;
    always #5 clk = ~clk;
    always @(posedge clk) begin
        edge_count = edge_count + 1;
        if (edge_count >= (`LAG_PS >= 0 ? 67 : 66)) begin
            div <= #(DELAY) 1'b1;
            div <= #(DELAY + 2.5) 1'b0;
        end
    end

    always @(posedge up) up_rise = $realtime;
    always @(posedge dn) dn_rise = $realtime;
    always @(negedge up) if (edge_count > 95) $display("pulse up %0d %0d", edge_count, $rtoi(1000.0 * ($realtime - up_rise)));
    always @(negedge dn) if (edge_count > 95) $display("pulse dn %0d %0d", edge_count, $rtoi(1000.0 * ($realtime - dn_rise)));

    initial begin
        #23 rstn = 1;
        #(10.0 * 80 - 5.0 + 0.3 - $realtime) ld = 1;
        #(10.0 * 100 - 5.0 + 0.3 - $realtime) ld = 0;
        #(10.0 * 110 - 5.0 + 1.0 - $realtime);
        $display("end %0d", edge_count);
        $finish;
    end
endmodule
