// =============================================================================
// kaitune/logic/pllctrl.v    Loop controller: reset, precharge, acquire, locked
// =============================================================================
// resetb is released into the reference domain through two flops, so the count starts on
// a clean edge. PRECHARGE and DISCHARGE are counted in reference edges from the release,
// the synchroniser's two included: pre falls at edge PRECHARGE and dis at edge DISCHARGE.
// The divider and the PFD leave reset on the edge that ends precharge, so the divider's
// first output edge, eight VCO periods later, meets the next reference edge.
//
// The state is held in the outputs' own flops: acq is low in precharge and lock is high in
// locked. A return from locked to acquire sets restart for one period, and hold, on the
// falling reference edges, then holds the PFD, and with it the detector, in reset from the
// middle of that period to the middle of the next. The PFD's one reset also clears its
// phase flops, so it must be released half a period away from both edges: released just
// after a rising edge, a divider edge that lagged would set dn alone and wait a whole
// period for the next reference edge. In operation every output is a flop or a gate of
// two flops that change on different edges; an asynchronous reset that clears acq and
// hold together can leave a pulse on pfd_rstn as short as their skew, which the reset
// that follows makes harmless.
//
// ld comes from the PFD's own count, clocked on the falling reference edge, and is read at
// the rising edge half a period after it changes.

module pllctrl #(
    parameter integer PRECHARGE = 64,
    parameter integer DISCHARGE = 8
) (
    input  wire clk,
    input  wire rstn,
    input  wire ld,
    output wire pre,
    output reg  dis,
    output wire pfd_rstn,
    output wire div_rstn,
    output reg  lock,
    output wire sleep
);
    // count runs from the third edge after the release, up to 64 periods of precharge
    localparam [5:0] PRE_LAST = PRECHARGE - 3,
                     DIS_LAST = DISCHARGE - 3;

    reg [1:0] sync;
    reg [5:0] count;
    reg       acq;
    reg       restart;
    reg       hold;
    wire      run = sync[1];

    assign pre      = ~acq;
    assign div_rstn = acq;
    assign pfd_rstn = acq & ~hold;

    // no sleep state before the power cell
    assign sleep = 1'b0;

    // release of resetb
    always @(posedge clk or negedge rstn) begin
        if (!rstn) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};
    end

    // precharge count
    always @(posedge clk or negedge run) begin
        if (!run) begin
            count <= 6'd0;
            dis   <= 1'b1;
            acq   <= 1'b0;
        end else if (!acq) begin
            count <= count + 6'd1;
            if (count == DIS_LAST)
                dis <= 1'b0;
            if (count == PRE_LAST)
                acq <= 1'b1;
        end
    end

    // restart, retimed to the falling edge
    always @(negedge clk or negedge run) begin
        if (!run) hold <= 1'b0;
        else      hold <= restart;
    end

    // acquire and locked
    always @(posedge clk or negedge run) begin
        if (!run) begin
            lock    <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (acq && !restart) begin
                if (!lock && ld)
                    lock <= 1'b1;
                else if (lock && !ld) begin
                    lock    <= 1'b0;
                    restart <= 1'b1;
                end
            end
        end
    end
endmodule
