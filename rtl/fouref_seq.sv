// fouref_seq: start-up sequencer of the Fouref reference.
//
// Ports
//   clk    in   about 1 MHz (+-20%), from the system; nothing here needs a faster one.
//   en     in   1 = run. While en is low the sequencer is held in reset, asynchronously.
//   pd     out  1 = power down: the PTAT generator and the core are off.
//   dis    out  1 = discharge: the block's internal nodes are pulled to their rest levels.
//   por    out  1 = power-on-reset phase of the reference (asserted after the bias has started).
//   fast   out  1 = fast settling: the pre-charge of the reference node is on.
//   ready  out  1 = the reference has had its full start-up sequence; held while en stays high.
//
// Phases (the state register is the output vector {pd, dis, por, fast, ready}, so every
// output comes straight from a flop and cannot glitch; the 26 codes not listed are unused
// and go to RESET on the next clock edge):
//   RESET  10000  while en is low, and until the synchroniser has passed en (SYNC edges)
//   DIS    11000  DIS_CYC cycles: dis on while pd is still 1
//   BIAS   00000  BIAS_CYC cycles: pd released, the PTAT generator starts
//   POR    00100  POR_CYC cycles: por on
//   FAST   00010  FAST_CYC cycles: por off, pre-charge on
//   READY  00001  until en falls
//
// Reset: en low clears the synchroniser and, through its output rst_n, the state register
// and the down-counter at once (asynchronous assertion). en high reaches rst_n only after
// SYNC rising clock edges (synchronous release), so a slow or noisy en edge cannot start the
// state register in a wrong code. One down-counter times every phase; it is loaded with the
// next phase's length less one on each change of phase.
//
// Parameters (cycles of clk; each must be 1 or more, SYNC 2 or more)
//   SYNC = 2, DIS_CYC = 4, BIAS_CYC = 16, POR_CYC = 8, FAST_CYC = 48
//
// Timing with the default parameters: rst_n rises at the SYNC-th = 2nd rising clk edge after
// en rises; DIS starts at edge SYNC+1 = 3, BIAS (pd falls) at 7, POR at 23, FAST at 31 and
// READY at 79. Times below are from en rising just after a clock edge (the slow case; en
// rising just before an edge makes each one up to a period shorter), so en to ready is
// 78 to 79 periods:
//   clock      period    dis       pd falls  por       fast      ready
//   0.8 MHz    1.25 us   3.75 us   8.75 us   28.75 us  38.75 us  98.75 us
//   1.0 MHz    1.00 us   3.00 us   7.00 us   23.00 us  31.00 us  79.00 us
//   1.2 MHz    0.833 us  2.50 us   5.83 us   19.17 us  25.83 us  65.83 us
// Phase lengths: DIS 4, BIAS 16, POR 8, FAST 48 periods; at 0.8 MHz 5 / 20 / 10 / 60 us,
// at 1.2 MHz 3.3 / 13.3 / 6.7 / 40 us. (Worked out from the parameters; the cosimulated
// bench benches/seq_cosim.sp measures the 1.0 MHz row.)
//
// A stopped clock holds the phase it stopped in (nothing here runs without clk):
//   RESET  the block stays powered down (pd = 1); ready never comes.
//   DIS    pd = 1 and dis = 1: the block stays off with its nodes held discharged.
//   BIAS   the PTAT generator runs and biases the core; por, fast and ready stay 0, so the
//          reference is neither reset nor pre-charged, and no one is told it is ready.
//   POR    por stays 1: the reference's power-on-reset stays asserted, and ready never comes.
//   FAST   fast stays 1: the pre-charge stays on, so the reference node is held by the
//          pre-charge path rather than by the loop; its accuracy and noise are not the
//          specified ones, and ready never comes.
//   READY  ready stays 1, and the outputs stay as they are: a stopped clock changes nothing.
// A low en resets from every phase, clock or no clock.

module fouref_seq #(
    parameter int SYNC     = 2,
    parameter int DIS_CYC  = 4,
    parameter int BIAS_CYC = 16,
    parameter int POR_CYC  = 8,
    parameter int FAST_CYC = 48
) (
    input  logic clk,
    input  logic en,
    output logic pd,
    output logic dis,
    output logic por,
    output logic fast,
    output logic ready
);

    // State codes: the outputs {pd, dis, por, fast, ready} themselves.
    localparam logic [4:0] S_RESET = 5'b10000;
    localparam logic [4:0] S_DIS   = 5'b11000;
    localparam logic [4:0] S_BIAS  = 5'b00000;
    localparam logic [4:0] S_POR   = 5'b00100;
    localparam logic [4:0] S_FAST  = 5'b00010;
    localparam logic [4:0] S_READY = 5'b00001;

    // The counter holds the longest phase less one.
    localparam int LONGEST = (DIS_CYC > BIAS_CYC ? DIS_CYC : BIAS_CYC) > (POR_CYC > FAST_CYC ? POR_CYC : FAST_CYC)
                           ? (DIS_CYC > BIAS_CYC ? DIS_CYC : BIAS_CYC) : (POR_CYC > FAST_CYC ? POR_CYC : FAST_CYC);
    localparam int CW = LONGEST > 1 ? $clog2(LONGEST) : 1;

    localparam logic [CW-1:0] N_DIS  = CW'(DIS_CYC - 1);
    localparam logic [CW-1:0] N_BIAS = CW'(BIAS_CYC - 1);
    localparam logic [CW-1:0] N_POR  = CW'(POR_CYC - 1);
    localparam logic [CW-1:0] N_FAST = CW'(FAST_CYC - 1);

    if (SYNC < 2 || DIS_CYC < 1 || BIAS_CYC < 1 || POR_CYC < 1 || FAST_CYC < 1) begin : g_bad_parameters
        $error("fouref_seq: SYNC must be 2 or more, and every phase 1 cycle or more");
    end

    // Reset synchroniser: cleared at once by en low, released SYNC edges after en rises.
    logic [SYNC-1:0] sync;
    logic            rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= '0;
        else     sync <= {sync[SYNC-2:0], 1'b1};
    end
    assign rst_n = sync[SYNC-1];

    // One state register (which is the output vector) and one down-counter.
    logic [4:0]    state;
    logic [CW-1:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_RESET;
            count <= '0;
        end else begin
            case (state)
                S_RESET: begin state <= S_DIS; count <= N_DIS; end
                S_DIS:   if (count != '0) count <= count - 1'b1;
                         else begin state <= S_BIAS; count <= N_BIAS; end
                S_BIAS:  if (count != '0) count <= count - 1'b1;
                         else begin state <= S_POR; count <= N_POR; end
                S_POR:   if (count != '0) count <= count - 1'b1;
                         else begin state <= S_FAST; count <= N_FAST; end
                S_FAST:  if (count != '0) count <= count - 1'b1;
                         else begin state <= S_READY; count <= '0; end
                S_READY: count <= '0;
                default: begin state <= S_RESET; count <= '0; end  // unused codes
            endcase
        end
    end

    assign {pd, dis, por, fast, ready} = state;

endmodule
