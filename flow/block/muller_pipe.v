// muller_pipe: four-stage Muller pipeline, hand-mapped (ORFS takes it as the synthesized netlist).
// Stage i: c_i = C(c_{i-1}, !c_{i+1}); the inversion of the right neighbour is a kit inv_1.
// Left handshake: req_in (= c_0) in, ack_in (= c_1) out. Right handshake: req_out (= c_4) out,
// ack_out (= c_5) in. Net names c1..c4 are the stage outputs; nb1..nb4 the inverted acks.
module muller_pipe (req_in, ack_in, req_out, ack_out);
  input  req_in;
  output ack_in;
  output req_out;
  input  ack_out;

  wire c2, c3;
  wire nb1, nb2, nb3, nb4;

  sky130_fd_sc_hd__inv_1 st1_inv (.A(c2),      .Y(nb1));
  sky130_fd_sc_hd__inv_1 st2_inv (.A(c3),      .Y(nb2));
  sky130_fd_sc_hd__inv_1 st3_inv (.A(req_out), .Y(nb3));
  sky130_fd_sc_hd__inv_1 st4_inv (.A(ack_out), .Y(nb4));

  yokecells__c2_1 st1_c (.A(req_in), .B(nb1), .Q(ack_in));
  yokecells__c2_1 st2_c (.A(ack_in), .B(nb2), .Q(c2));
  yokecells__c2_1 st3_c (.A(c2),     .B(nb3), .Q(c3));
  yokecells__c2_1 st4_c (.A(c3),     .B(nb4), .Q(req_out));
endmodule
