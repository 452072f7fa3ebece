// tafcyc conversion sequencer.
// A conversion takes four phases of CLK: track, then three decisions. The
// sequencer counts the phases, hands the clock generator the next phase one
// clock ahead so that the generator can retime every phase edge on CLK, and
// takes each decision from the decoder's one-hot selection at the edge that
// ends the decision phase. Reset leaves it in the last phase, so the first
// edge after reset starts a track phase, and DV stays low until the first
// whole conversion. In test mode it forces the mid tap and returns
// comparator 7's first two decisions on D[1:0] in place of the code.
`timescale 1ns / 1ps

module sequencer (
  input  logic        CLK,
  input  logic        RSTN,
  input  logic        TEST,
  input  logic [4:0]  TRIM_IN,
  input  logic [14:0] SEL,
  input  logic        C7,
  output logic [3:0]  NEXT_PHASE,
  output logic [8:0]  D,
  output logic        DV,
  output logic        FORCE,
  output logic [4:0]  TRIM
);

  localparam logic [1:0] TRACK = 2'd0;
  localparam logic [1:0] DECIDE1 = 2'd1;
  localparam logic [1:0] DECIDE2 = 2'd2;
  localparam logic [1:0] DECIDE3 = 2'd3;

  logic [1:0] phase;
  logic signed [3:0] level1, level2;
  logic first7, second7;
  logic test_mode;
  logic started;

  // Level of a one-hot selection, d = index - 7. An empty word, which only
  // a comparator that never resolved can give, is taken as the mid level.
  function automatic logic signed [3:0] level(input logic [14:0] select);
    level = 4'sd0;
    for (int index = 0; index < 15; index++)
      if (select[index]) level = 4'(index - 7);
  endfunction

  // raw = 64 d1 + 8 d2 + d3 in half LSB, code = floor((raw + 512) / 2)
  function automatic logic [8:0] code(input logic signed [3:0] first,
                                      input logic signed [3:0] second,
                                      input logic signed [3:0] third);
    logic signed [11:0] raw;
    raw = 12'(first) * 12'sd64 + 12'(second) * 12'sd8 + 12'(third) + 12'sd512;
    code = raw[9:1];
  endfunction

  // Phase count
  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) phase <= DECIDE3;
    else phase <= phase + 2'd1;

  always_comb begin
    NEXT_PHASE = 4'b0000;
    NEXT_PHASE[phase + 2'd1] = 1'b1;
  end

  // Trim and mode, taken once a conversion
  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) begin
      TRIM <= 5'd16;
      test_mode <= 1'b0;
    end else if (phase == DECIDE3) begin
      TRIM <= TRIM_IN;
      test_mode <= TEST;
    end

  assign FORCE = test_mode;

  // Decisions and output code
  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) begin
      level1 <= 4'sd0;
      level2 <= 4'sd0;
      first7 <= 1'b0;
      second7 <= 1'b0;
      D <= 9'd0;
      DV <= 1'b0;
      started <= 1'b0;
    end else begin
      DV <= 1'b0;
      case (phase)
        DECIDE1: begin
          level1 <= level(SEL);
          first7 <= C7;
          started <= 1'b1;
        end
        DECIDE2: begin
          level2 <= level(SEL);
          second7 <= C7;
        end
        DECIDE3: if (started) begin
          D <= test_mode ? {7'd0, second7, first7} : code(level1, level2, level(SEL));
          DV <= 1'b1;
        end
        default: ;
      endcase
    end

endmodule
