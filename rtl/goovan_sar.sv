// Successive-approximation trim that drops the bit on trial after a high majority.
module goovan_sar #(
  parameter int BITS   = 5,
  parameter int CYCLES = 12,       // reference cycles per bit
  parameter int VOTES  = 7         // decisions at the end of each bit, odd
) (
  input  logic            ref_clk,
  input  logic            reset_n,
  input  logic            start,
  input  logic            high,
  output logic [BITS-1:0] code,
  output logic            busy,
  output logic            done
);

  localparam int TIMER_BITS = $clog2(CYCLES);
  localparam int VOTE_BITS  = $clog2(VOTES + 1);
  localparam int FIRST_VOTE = CYCLES - VOTES;

  logic [TIMER_BITS-1:0] timer;
  logic [VOTE_BITS-1:0]  votes;
  logic [BITS-1:0]       trial;    // one-hot, the bit on trial
  logic                  voting;
  logic [VOTE_BITS-1:0]  total;
  logic                  drop;

  assign voting = timer >= TIMER_BITS'(FIRST_VOTE);
  assign total  = votes + VOTE_BITS'(high);
  assign drop   = total > VOTE_BITS'(VOTES / 2);

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      code  <= BITS'(1) << (BITS - 1);
      trial <= '0;
      timer <= '0;
      votes <= '0;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else if (start) begin
      code  <= BITS'(1) << (BITS - 1);
      trial <= BITS'(1) << (BITS - 1);
      timer <= '0;
      votes <= '0;
      busy  <= 1'b1;
      done  <= 1'b0;
    end else if (busy) begin
      if (timer == TIMER_BITS'(CYCLES - 1)) begin
        code  <= (drop ? code & ~trial : code) | (trial >> 1);
        trial <= trial >> 1;
        timer <= '0;
        votes <= '0;
        if (trial[0]) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end else begin
        timer <= timer + TIMER_BITS'(1);
        if (voting)
          votes <= total;
      end
    end

endmodule
