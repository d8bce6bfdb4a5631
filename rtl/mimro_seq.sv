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
    // Register branches of the inputs
    // ------------------------------------------------------------------------

    // The registers see the clock late, through the gate and the clock tree,
    // so their data and reset release are delayed inside the macro by kit
    // delay cells, kept by the flow, and the pins need no hold. The enable
    // latches take CEN and WEN straight from the pins. clkdlybuf4s50 slows
    // down with the supply at least as much as the clock path, so it covers
    // the clock at 1.1 V too, and its delay in the kit's SPICE models agrees
    // with its Liberty. D takes the _2 size, about 0.1 ns longer at the slow
    // Liberty corner, because D's clock also passes the write clock's tree.
    // dlygate4sd3_1 is not used: in the SPICE models it gives about half its
    // Liberty delay, so the data hold that the flow passed failed in SPICE.
    logic [3:0]  a_late;
    logic [15:0] d_late;
    logic        wen_late, rst_n_half, rst_n_late, register_rst_n;

    for (genvar i = 0; i < 4; i++) begin : a_branch
        (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 delay (.A(a[i]), .X(a_late[i]));
    end
    for (genvar i = 0; i < 16; i++) begin : d_branch
        (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_2 delay (.A(d[i]), .X(d_late[i]));
    end
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 wen_delay (.A(wen), .X(wen_late));

    // The registers' removal time is long at the slow corner and their reset
    // net is heavily loaded, so RST_N gets two cells.
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 rst_n_delay_1 (.A(rst_n), .X(rst_n_half));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 rst_n_delay_2 (.A(rst_n_half), .X(rst_n_late));

    // Reset is asserted at once through the gate's direct input and released
    // only when the delayed copy rises, so the registers and the go flop
    // leave reset together after their clock edge.
    (* keep *) sky130_fd_sc_hd__and2_1 reset_gate (.A(rst_n), .B(rst_n_late), .X(register_rst_n));

    // ------------------------------------------------------------------------
    // Address, flags and data
    // ------------------------------------------------------------------------

    always_ff @(posedge access_clk or negedge register_rst_n) begin
        if (!register_rst_n) begin
            a_q <= '0;
            rd  <= 1'b0;
            wr  <= 1'b0;
        end else begin
            a_q <= a_late;
            rd  <= wen_late;
            wr  <= !wen_late;
        end
    end

    always_ff @(posedge write_clk or negedge register_rst_n) begin
        if (!register_rst_n) d_q <= '0;
        else                 d_q <= d_late;
    end

    // ------------------------------------------------------------------------
    // Go flop
    // ------------------------------------------------------------------------

    // A read ends when SAE has reached the far column and returned; a write
    // ends when the replica fires, since SAE never rises in a write.
    logic go_clear_n;

    assign go_clear_n = register_rst_n && !sae_ret && !(done && wr);

    always_ff @(posedge access_clk or negedge go_clear_n) begin
        if (!go_clear_n) go <= 1'b0;
        else             go <= 1'b1;
    end

endmodule
