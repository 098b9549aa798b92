module cedtick_seq (
  input  logic rst_n,
  input  logic en,
  input  logic osc,
  output logic pd,
  output logic ready,
  output logic clk_out
);

  logic [1:0] rise_count;
  logic       gate_open;
  logic       awake;
  logic       hold_clear_n;

  // off is left on the level of en and rst_n because no clock runs while pd is high
  assign awake = (en && rst_n) || ready || gate_open;
  assign pd = !awake;

  // osc rises counted in count
  always_ff @(posedge osc or negedge awake)
    if (!awake)
      rise_count <= '0;
    else if (ready)
      rise_count <= '0;
    else
      rise_count <= rise_count + 2'd1;

  // ready is the run state and the gate enable
  always_ff @(posedge osc or negedge rst_n)
    if (!rst_n)
      ready <= 1'b0;
    else
      ready <= en && (ready || rise_count == 2'd3);

  // gate_open copies the clock gate latch and holds pd low while clk_out can still pulse.
  // its reset waits for osc low so that a reset never cuts a clk_out pulse short.
  assign hold_clear_n = rst_n || osc;

  always_ff @(negedge osc or negedge hold_clear_n)
    if (!hold_clear_n)
      gate_open <= 1'b0;
    else
      gate_open <= ready;

  sg13g2_lgcp_1 clock_gate (
    .GCLK(clk_out),
    .CLK (osc),
    .GATE(ready)
  );

endmodule
