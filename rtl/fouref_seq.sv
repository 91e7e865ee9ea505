// Fouref start-up sequencer

module fouref_seq #(
    parameter int SYNC     = 2,
    parameter int DIS_CYC  = 4,
    parameter int BIAS_CYC = 32,
    parameter int POR_CYC  = 8,
    parameter int FAST_CYC = 96
) (
    input  logic clk,
    input  logic en,
    output logic pd,
    output logic dis,
    output logic por,
    output logic fast,
    output logic ready
);

    // State codes are the outputs {pd, dis, por, fast, ready} themselves, so every output comes
    // straight from a flop and cannot glitch.
    localparam logic [4:0] S_RESET = 5'b10000;
    localparam logic [4:0] S_DIS   = 5'b11000;
    localparam logic [4:0] S_BIAS  = 5'b00000;
    localparam logic [4:0] S_POR   = 5'b00100;
    localparam logic [4:0] S_FAST  = 5'b00010;
    localparam logic [4:0] S_READY = 5'b00001;

    // size the counter for the longest phase
    localparam int LONGEST = (DIS_CYC > BIAS_CYC ? DIS_CYC : BIAS_CYC) > (POR_CYC > FAST_CYC ? POR_CYC : FAST_CYC)
                           ? (DIS_CYC > BIAS_CYC ? DIS_CYC : BIAS_CYC) : (POR_CYC > FAST_CYC ? POR_CYC : FAST_CYC);
    localparam int CW = LONGEST > 1 ? $clog2(LONGEST) : 1;

    localparam logic [CW-1:0] N_DIS  = CW'(DIS_CYC - 1);
    localparam logic [CW-1:0] N_BIAS = CW'(BIAS_CYC - 1);
    localparam logic [CW-1:0] N_POR  = CW'(POR_CYC - 1);
    localparam logic [CW-1:0] N_FAST = CW'(FAST_CYC - 1);

    // refuse impossible lengths
    if (SYNC < 2 || DIS_CYC < 1 || BIAS_CYC < 1 || POR_CYC < 1 || FAST_CYC < 1) begin : g_bad_parameters
        $error("fouref_seq: SYNC must be 2 or more, and every phase 1 cycle or more");
    end

    // synchronise the release of reset
    // en low clears the chain at once, and en high reaches rst_n only SYNC edges later, so a slow or
    // noisy en edge cannot start the state register in a wrong code.
    logic [SYNC-1:0] sync;
    logic            rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= '0;
        else     sync <= {sync[SYNC-2:0], 1'b1};
    end
    assign rst_n = sync[SYNC-1];

    // step through the phases
    // One down-counter times every phase. It is loaded with the next phase's length less one.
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
                default: begin state <= S_RESET; count <= '0; end  // the 26 unused codes
            endcase
        end
    end

    // drive the outputs
    assign {pd, dis, por, fast, ready} = state;

endmodule
