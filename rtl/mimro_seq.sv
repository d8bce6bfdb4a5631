// ----------------------------------------------------------------------------
// mimro_seq.sv: MIMRO access sequencer
// ----------------------------------------------------------------------------

module mimro_seq (
    input  logic        clk,
    input  logic        cen,
    input  logic        wen,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        rst_n,
    input  logic        sae_ret,
    input  logic        done,
    output logic        go,
    output logic        rd,
    output logic        wr,
    output logic [3:0]  a_q,
    output logic [15:0] d_q
);

    // ------------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------------

    // Enables are latched while clk is low, so the gated clocks carry whole
    // pulses only. The go flop shares the access clock with the address and
    // flag registers, so GO can never rise ahead of the new address.
    logic access_enable, write_enable;
    logic access_clk, write_clk;

    always_latch begin
        if (!clk) begin
            access_enable = !cen;
            write_enable  = !cen && !wen;
        end
    end

    assign access_clk = clk & access_enable;
    assign write_clk  = clk & write_enable;

    // ------------------------------------------------------------------------
    // Address, flags and data
    // ------------------------------------------------------------------------

    always_ff @(posedge access_clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= '0;
            rd  <= 1'b0;
            wr  <= 1'b0;
        end else begin
            a_q <= a;
            rd  <= wen;
            wr  <= !wen;
        end
    end

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) d_q <= '0;
        else        d_q <= d;
    end

    // ------------------------------------------------------------------------
    // Go flop
    // ------------------------------------------------------------------------

    // A read ends when SAE has reached the far column and returned; a write
    // ends when the replica fires, since SAE never rises in a write.
    logic go_clear_n;

    assign go_clear_n = rst_n && !sae_ret && !(done && wr);

    always_ff @(posedge access_clk or negedge go_clear_n) begin
        if (!go_clear_n) go <= 1'b0;
        else             go <= 1'b1;
    end

endmodule
