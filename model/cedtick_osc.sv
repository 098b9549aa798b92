`timescale 1ns/1ps

module cedtick_osc #(
  parameter PARAMETERS = "model/cedtick_osc_tt.txt"
) (
  input  logic       pd,
  input  logic [6:0] trim,
  output logic       osc
);

  real vref;
  real capacitance;
  real wake;
  real current [0:127];
  real slope [0:2];
  real delay [0:2];
  bit  have_current [0:127];
  bit  have_delay [0:2];
  bit  have_vref;
  bit  have_capacitance;
  bit  have_wake;

  // detector and latch delay, linear in the ramp slope between the three measured slopes
  function automatic real detector_delay(input real ramp_slope);
    int low;
    low = (ramp_slope < slope[1]) ? 0 : 1;
    return delay[low] + (delay[low + 1] - delay[low]) * (ramp_slope - slope[low]) / (slope[low + 1] - slope[low]);
  endfunction

  // one ramp from vss to vref, then the detector and latch delay
  function automatic real half_period(input int code);
    real charge_current;
    charge_current = current[code];
    return vref * capacitance / charge_current + detector_delay(charge_current / capacitance);
  endfunction

  function automatic real period(input int code);
    return 2.0 * half_period(code);
  endfunction

  // parameters
  initial begin
    reg [8*256:1] path;
    reg [8*256:1] key;
    int file;
    int code;
    int index;
    int found;
    int seen;
    real value;
    real second;

    if (!$value$plusargs("cedtick_parameters=%s", path))
      path = PARAMETERS;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cedtick_osc: cannot open %0s", path);
    seen = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", key);
      if (found != 1)
        break;
      if (key == "#" || key == "corner") begin
        found = $fgets(key, file);
      end else if (key == "current") begin
        found = $fscanf(file, "%d %g", code, value);
        if (found != 2 || code < 0 || code > 127 || have_current[code] || !(value > 0.0))
          $fatal(1, "cedtick_osc: bad current line in %0s", path);
        current[code] = value;
        have_current[code] = 1'b1;
        seen++;
      end else if (key == "delay") begin
        found = $fscanf(file, "%d %g %g", index, value, second);
        if (found != 3 || index < 0 || index > 2 || have_delay[index] || !(value > 0.0) || !(second >= 0.0))
          $fatal(1, "cedtick_osc: bad delay line in %0s", path);
        slope[index] = value;
        delay[index] = second;
        have_delay[index] = 1'b1;
        seen++;
      end else begin
        found = $fscanf(file, "%g", value);
        if (found != 1)
          $fatal(1, "cedtick_osc: no value for %0s in %0s", key, path);
        if ((key == "vref" && have_vref) || (key == "capacitance" && have_capacitance) || (key == "wake" && have_wake))
          $fatal(1, "cedtick_osc: %0s given twice in %0s", key, path);
        case (key)
          "vref":        begin vref = value; have_vref = 1'b1; end
          "capacitance": begin capacitance = value; have_capacitance = 1'b1; end
          "wake":        begin wake = value; have_wake = 1'b1; end
          default:       $fatal(1, "cedtick_osc: unknown parameter %0s in %0s", key, path);
        endcase
        seen++;
      end
    end
    $fclose(file);
    if (seen != 128 + 3 + 3)
      $fatal(1, "cedtick_osc: %0d of %0d parameters in %0s", seen, 128 + 3 + 3, path);
    if (!(slope[0] < slope[1] && slope[1] < slope[2]) || !(vref > 0.0) || !(capacitance > 0.0) || !(wake >= 0.0))
      $fatal(1, "cedtick_osc: slopes out of order or a value not positive in %0s", path);
  end

  // oscillator
  // the latch is parked with osc low in power-down. Once pd falls the stretch and the bias take the
  // wake time, then c1 ramps first. A rise of pd at any time parks the latch again.
  always begin
    osc = 1'b0;
    wait (pd === 1'b0);
    fork
      begin
        #(wake * 1e9);
        forever begin
          #(half_period(trim) * 1e9);
          osc = 1'b1;
          #(half_period(trim) * 1e9);
          osc = 1'b0;
        end
      end
      begin
        wait (pd !== 1'b0);
        #1;
      end
    join_any
    disable fork;
  end

endmodule
