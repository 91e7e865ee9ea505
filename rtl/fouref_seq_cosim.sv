// fouref_seq_cosim: fouref_seq with one input vector and one output vector, for ngspice's
// d_cosim code model built by Verilator (ngspice's vlnggen script). vlnggen lists the ports
// in the order Verilator declares them, which is not the order of the module header, so the
// bits are gathered into one vector each way and their order is fixed here.
//
//   i[1] = en, i[0] = clk                            ({en, clk})
//   o[4] = pd, o[3] = dis, o[2] = por, o[1] = fast, o[0] = ready
//                                                    ({pd, dis, por, fast, ready})
//
// d_cosim takes the vector most significant bit first, so the instance in SPICE reads
//   a1 [en_d clk_d] [pd_d dis_d por_d fast_d ready_d] model
// For simulation only; the IP's netlist instantiates fouref_seq itself.

module fouref_seq_cosim (
    input  logic [1:0] i,
    output logic [4:0] o
);

    fouref_seq u_seq (
        .clk  (i[0]),
        .en   (i[1]),
        .pd   (o[4]),
        .dis  (o[3]),
        .por  (o[2]),
        .fast (o[1]),
        .ready(o[0])
    );

endmodule
