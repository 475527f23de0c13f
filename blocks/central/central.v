// ----------------------------------------------------------------------------
// central.v  Central block netlist around the central idulc cells
// ----------------------------------------------------------------------------
// The launch flop drives idulc_levelup_1 to the pad side, and the capture
// flop takes idulc_leveldown_1 back from it. The same launch flop drives AL
// of idulc_universal_1, whose select bits come from the core pins, and a
// second capture flop takes its YL. The stdcells run on VDDL and VSS. reset
// is active high and is inverted for the flops' RESET_B.

module idulc_central (
    input  clock,
    input  reset,
    input  data_in,
    output data_out,
    output pad_out,
    input  pad_in,
    input  select_0,
    input  select_1,
    output data_out_universal,
    output pad_universal_out,
    input  pad_universal_in,
    inout  VDDL,
    inout  VDDH,
    inout  VSS,
    inout  VBB
);

    wire reset_low;
    wire launched;
    wire returned;
    wire captured;
    wire returned_universal;

    // Reset
    sg13g2_inv_1 reset_inverter (
        .A(reset), .Y(reset_low),
        .VDD(VDDL), .VSS(VSS)
    );

    // Core to pad
    sg13g2_dfrbp_1 launch (
        .CLK(clock), .D(data_in), .RESET_B(reset_low), .Q(launched), .Q_N(),
        .VDD(VDDL), .VSS(VSS)
    );

    idulc_levelup_1 levelup (
        .A(launched), .Y(pad_out),
        .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .VBB(VBB)
    );

    // Pad to core
    idulc_leveldown_1 leveldown (
        .A(pad_in), .Y(returned),
        .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .VBB(VBB)
    );

    sg13g2_dfrbp_1 capture (
        .CLK(clock), .D(returned), .RESET_B(reset_low), .Q(captured), .Q_N(),
        .VDD(VDDL), .VSS(VSS)
    );

    // Universal converter, both ways
    idulc_universal_1 universal (
        .AL(launched), .AH(pad_universal_in), .S0(select_0), .S1(select_1),
        .YH(pad_universal_out), .YL(returned_universal),
        .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .VBB(VBB)
    );

    sg13g2_dfrbp_1 capture_universal (
        .CLK(clock), .D(returned_universal), .RESET_B(reset_low), .Q(data_out_universal), .Q_N(),
        .VDD(VDDL), .VSS(VSS)
    );

    sg13g2_buf_1 output_buffer (
        .A(captured), .X(data_out),
        .VDD(VDDL), .VSS(VSS)
    );

endmodule
