// Fidrail block: ORFS's own gcd (designs/src/gcd/gcd.v, read by config.mk from FLOW_HOME) in a pad
// ring of the IHP SG13G2 kit's IO cells, one kit signal pad per gcd port and four power pads.
// Two variants from this one file (config.mk's FIDRAIL_BLOCK_VARIANT sets VERILOG_DEFINES):
//   kit      the kit's sg13g2_IOPadVdd / IOPadVss / IOPadIOVdd / IOPadIOVss;
//   FIDRAIL  fidrail_clamp_rc_lv where sg13g2_IOPadVdd stands, fidrail_clamp_rc_hv where
//            sg13g2_IOPadIOVdd stands (power pins only, like the kit's power pads).
// Instance names carry the platform's bonding convention: place_bondpad matches instance names,
// sg13g2_IOPad* for the kit's pads, fidrail_clamp_* for ours (pad.tcl beside this file).
// The pad instances stand one by one (no generate loop): a generate block would prefix their
// names with its own, and the bond-pad patterns would no longer match them.
// The ports are the pad (bond) side of the signal pads; the gcd sees the core side (*_core).
module gcd_padded (
  input  wire        clk,
  input  wire        reset,
  input  wire [31:0] req_msg,
  input  wire        req_val,
  output wire        req_rdy,
  output wire [15:0] resp_msg,
  input  wire        resp_rdy,
  output wire        resp_val
);
  wire        clk_core, reset_core, req_val_core, req_rdy_core, resp_rdy_core, resp_val_core;
  wire [31:0] req_msg_core;
  wire [15:0] resp_msg_core;

  gcd gcd_core (
    .clk(clk_core), .reset(reset_core), .req_msg(req_msg_core), .req_val(req_val_core),
    .req_rdy(req_rdy_core), .resp_msg(resp_msg_core), .resp_rdy(resp_rdy_core), .resp_val(resp_val_core)
  );

  // power pads: no signal pin, kept through synthesis
`ifdef FIDRAIL
  (* keep *) fidrail_clamp_rc_lv fidrail_clamp_vdd ();
  (* keep *) fidrail_clamp_rc_hv fidrail_clamp_iovdd ();
`else
  (* keep *) sg13g2_IOPadVdd sg13g2_IOPad_vdd ();
  (* keep *) sg13g2_IOPadIOVdd sg13g2_IOPad_iovdd ();
`endif
  (* keep *) sg13g2_IOPadVss sg13g2_IOPad_vss ();
  (* keep *) sg13g2_IOPadIOVss sg13g2_IOPad_iovss ();

  // inputs: pad -> p2c
  sg13g2_IOPadIn sg13g2_IOPad_clk (.pad(clk), .p2c(clk_core));
  sg13g2_IOPadIn sg13g2_IOPad_reset (.pad(reset), .p2c(reset_core));
  sg13g2_IOPadIn sg13g2_IOPad_req_val (.pad(req_val), .p2c(req_val_core));
  sg13g2_IOPadIn sg13g2_IOPad_resp_rdy (.pad(resp_rdy), .p2c(resp_rdy_core));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_0 (.pad(req_msg[0]), .p2c(req_msg_core[0]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_1 (.pad(req_msg[1]), .p2c(req_msg_core[1]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_2 (.pad(req_msg[2]), .p2c(req_msg_core[2]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_3 (.pad(req_msg[3]), .p2c(req_msg_core[3]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_4 (.pad(req_msg[4]), .p2c(req_msg_core[4]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_5 (.pad(req_msg[5]), .p2c(req_msg_core[5]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_6 (.pad(req_msg[6]), .p2c(req_msg_core[6]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_7 (.pad(req_msg[7]), .p2c(req_msg_core[7]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_8 (.pad(req_msg[8]), .p2c(req_msg_core[8]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_9 (.pad(req_msg[9]), .p2c(req_msg_core[9]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_10 (.pad(req_msg[10]), .p2c(req_msg_core[10]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_11 (.pad(req_msg[11]), .p2c(req_msg_core[11]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_12 (.pad(req_msg[12]), .p2c(req_msg_core[12]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_13 (.pad(req_msg[13]), .p2c(req_msg_core[13]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_14 (.pad(req_msg[14]), .p2c(req_msg_core[14]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_15 (.pad(req_msg[15]), .p2c(req_msg_core[15]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_16 (.pad(req_msg[16]), .p2c(req_msg_core[16]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_17 (.pad(req_msg[17]), .p2c(req_msg_core[17]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_18 (.pad(req_msg[18]), .p2c(req_msg_core[18]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_19 (.pad(req_msg[19]), .p2c(req_msg_core[19]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_20 (.pad(req_msg[20]), .p2c(req_msg_core[20]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_21 (.pad(req_msg[21]), .p2c(req_msg_core[21]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_22 (.pad(req_msg[22]), .p2c(req_msg_core[22]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_23 (.pad(req_msg[23]), .p2c(req_msg_core[23]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_24 (.pad(req_msg[24]), .p2c(req_msg_core[24]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_25 (.pad(req_msg[25]), .p2c(req_msg_core[25]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_26 (.pad(req_msg[26]), .p2c(req_msg_core[26]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_27 (.pad(req_msg[27]), .p2c(req_msg_core[27]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_28 (.pad(req_msg[28]), .p2c(req_msg_core[28]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_29 (.pad(req_msg[29]), .p2c(req_msg_core[29]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_30 (.pad(req_msg[30]), .p2c(req_msg_core[30]));
  sg13g2_IOPadIn sg13g2_IOPad_req_msg_31 (.pad(req_msg[31]), .p2c(req_msg_core[31]));

  // outputs: c2p -> pad
  sg13g2_IOPadOut4mA sg13g2_IOPad_req_rdy (.c2p(req_rdy_core), .pad(req_rdy));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_val (.c2p(resp_val_core), .pad(resp_val));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_0 (.c2p(resp_msg_core[0]), .pad(resp_msg[0]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_1 (.c2p(resp_msg_core[1]), .pad(resp_msg[1]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_2 (.c2p(resp_msg_core[2]), .pad(resp_msg[2]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_3 (.c2p(resp_msg_core[3]), .pad(resp_msg[3]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_4 (.c2p(resp_msg_core[4]), .pad(resp_msg[4]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_5 (.c2p(resp_msg_core[5]), .pad(resp_msg[5]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_6 (.c2p(resp_msg_core[6]), .pad(resp_msg[6]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_7 (.c2p(resp_msg_core[7]), .pad(resp_msg[7]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_8 (.c2p(resp_msg_core[8]), .pad(resp_msg[8]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_9 (.c2p(resp_msg_core[9]), .pad(resp_msg[9]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_10 (.c2p(resp_msg_core[10]), .pad(resp_msg[10]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_11 (.c2p(resp_msg_core[11]), .pad(resp_msg[11]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_12 (.c2p(resp_msg_core[12]), .pad(resp_msg[12]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_13 (.c2p(resp_msg_core[13]), .pad(resp_msg[13]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_14 (.c2p(resp_msg_core[14]), .pad(resp_msg[14]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_resp_msg_15 (.c2p(resp_msg_core[15]), .pad(resp_msg[15]));
endmodule
