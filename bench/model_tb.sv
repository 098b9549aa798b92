`timescale 1ns/1ps

module model_tb;

  logic pd = 1'b1;
  logic [6:0] trim = 7'd0;
  logic osc;
  realtime fall;
  realtime first;
  realtime second;

  cedtick_osc dut (.pd(pd), .trim(trim), .osc(osc));

  // every code from a power-down, period from the first two rises
  initial begin
    for (int code = 0; code < 128; code++) begin
      pd = 1'b1;
      trim = code[6:0];
      #100;
      if (osc !== 1'b0)
        $fatal(1, "model_tb: osc is not low in power-down at code %0d", code);
      pd = 1'b0;
      fall = $realtime;
      @(posedge osc) first = $realtime;
      @(posedge osc) second = $realtime;
      $display("code %0d period_s %.12e first_s %.12e function_s %.12e", code, (second - first) * 1e-9,
               (first - fall) * 1e-9, dut.period(code));
    end
    $finish;
  end

endmodule
