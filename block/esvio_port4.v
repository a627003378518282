// ---------------------------------------------------------------------------
// esvio_port4.v  4-bit port, row cells of the transmit path
// ---------------------------------------------------------------------------

// Dout and OE arrive at VDDL level from the core. One level-up per bit and
// one for OE bring them to VDD, one VDDL detector holds every level-up low
// while VDDL is absent, and one predriver per bit gives the slice's UP, DN
// and OEH. The level converters take UP to Q at VDDIO, with VL from the
// VDDIO detector, which also feeds the drive detector's Vg4 select. The
// clamping bias has no consumer in this release and goes to a test output.
//
// The spare gates, the inverter and the buffer watch HOLD and OEH on test
// outputs, so that every row cell is timed in the block. The spare's NAND2
// and NOR2 inputs are tied low, as those of unused spare gates are. One
// antenna diode sits on the OE input, so that the block holds every row
// cell whether or not the router's repair adds any.

module esvio_port4 (
  input  [3:0] dout,
  input        oe,
  output [3:0] up,
  output [3:0] dn,
  output [3:0] oeh,
  output [3:0] q,
  output       vg4,
  output       vbias,
  output       hold,
  output       hold_n,
  output       oeh_n,
  output       oe_high,
  output       test_low
);

  wire       vl;
  wire       spare_low;
  wire       hold_raw;
  wire       oe_vdd;
  wire [3:0] dout_vdd;

  // VDDL to VDD
  esvio_vddl_detector u_detector (.HOLD(hold_raw));
  esvio_level_up u_lu_oe (.A(oe),      .HOLD(hold_raw), .Y(oe_vdd));
  esvio_level_up u_lu0   (.A(dout[0]), .HOLD(hold_raw), .Y(dout_vdd[0]));
  esvio_level_up u_lu1   (.A(dout[1]), .HOLD(hold_raw), .Y(dout_vdd[1]));
  esvio_level_up u_lu2   (.A(dout[2]), .HOLD(hold_raw), .Y(dout_vdd[2]));
  esvio_level_up u_lu3   (.A(dout[3]), .HOLD(hold_raw), .Y(dout_vdd[3]));

  // predrivers
  esvio_predriver u_pre0 (.DOUT(dout_vdd[0]), .OE(oe_vdd), .UP(up[0]), .DN(dn[0]), .OEH(oeh[0]));
  esvio_predriver u_pre1 (.DOUT(dout_vdd[1]), .OE(oe_vdd), .UP(up[1]), .DN(dn[1]), .OEH(oeh[1]));
  esvio_predriver u_pre2 (.DOUT(dout_vdd[2]), .OE(oe_vdd), .UP(up[2]), .DN(dn[2]), .OEH(oeh[2]));
  esvio_predriver u_pre3 (.DOUT(dout_vdd[3]), .OE(oe_vdd), .UP(up[3]), .DN(dn[3]), .OEH(oeh[3]));

  // UP to Q at VDDIO
  esvio_level_converter u_lc0 (.UP(up[0]), .VL(vl), .Q(q[0]), .QB());
  esvio_level_converter u_lc1 (.UP(up[1]), .VL(vl), .Q(q[1]), .QB());
  esvio_level_converter u_lc2 (.UP(up[2]), .VL(vl), .Q(q[2]), .QB());
  esvio_level_converter u_lc3 (.UP(up[3]), .VL(vl), .Q(q[3]), .QB());
  esvio_vddio_detector u_vddio_detector (.VL(vl));
  esvio_drive_detector u_drive_detector (.VL(vl), .VG4(vg4));
  esvio_clamp_bias u_clamp_bias (.VBIAS(vbias));

  // test outputs
  esvio_buf_1 u_buf_hold (.A(hold_raw), .Y(hold));
  esvio_inv_1 u_inv_hold (.A(hold_raw), .Y(hold_n));
  esvio_spare u_spare (.NAND_A(spare_low), .NAND_B(spare_low), .NAND_Y(),
                       .NOR_A(spare_low), .NOR_B(spare_low), .NOR_Y(),
                       .INV_A(oeh[0]), .INV_Y(oeh_n));
  esvio_tielo u_spare_tie (.LO(spare_low));
  esvio_tiehi u_tiehi (.HI(oe_high));
  esvio_tielo u_tielo (.LO(test_low));
  esvio_antenna u_antenna (.A(oe));

  // row cells without pins
  esvio_decap_8  u_decap_8 ();
  esvio_decap_16 u_decap_16 ();
  esvio_tap    u_tap ();
  esvio_fill_1 u_fill_1 ();
  esvio_fill_2 u_fill_2 ();
  esvio_fill_4 u_fill_4 ();

endmodule
