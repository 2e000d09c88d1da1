// =============================================================================
// kaitune/logic/lockdet.v    Count of reference periods inside the lock window
// =============================================================================
// fup and fdn are the PFD's window flags: up rose more than one window before dn, or dn
// more than one window before up. clk is the reference inverted, so the flags of each
// comparison are sampled half a period after it, well away from the edges that set them.
// ld rises at the falling reference edge after the 64th consecutive comparison with both
// flags low. One comparison outside clears ld and the count.
// The first edge after reset only primes the count: the flags then hold their reset value,
// not a comparison.

module lockdet (
    input  wire clk,
    input  wire rstn,
    input  wire fup,
    input  wire fdn,
    output reg  ld
);
    reg       primed;
    reg [5:0] count;

    always @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            primed <= 1'b0;
            count  <= 6'd0;
            ld     <= 1'b0;
        end else if (!primed) begin
            primed <= 1'b1;
        end else if (fup | fdn) begin
            count <= 6'd0;
            ld    <= 1'b0;
        end else if (!ld) begin
            {ld, count} <= {1'b0, count} + 7'd1;
        end
    end
endmodule
