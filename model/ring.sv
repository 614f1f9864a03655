// ==============================================================================
// ring.sv   Ring oscillator, tuning table by band and vctrl
// ==============================================================================
`timescale 1ps/1fs

module ring_model #(
  parameter bit PARKED = 1'b0
) (
  input  logic [5:0] band,
  input  real        vctrl,
  output logic       tap0
);
  import model_params::*;

  localparam int BANDS  = 64;
  localparam int POINTS = 16;

  real volts [0:POINTS-1];
  real table_hz [0:BANDS*POINTS-1];
  int  count [0:BANDS-1];
  int  points;

  // Testbench controls: frequency factor, a pending phase retard in cycles,
  // and a halt for runs that drive the feedback clock from the testbench.
  // PARKED holds the ring from time zero, so a testbench can start it later.
  real scale = 1.0;
  real kick_cycles = 0.0;
  bit  park = PARKED;

  real frequency_hz;

  task automatic load();
    int fd, items, status, code;
    string line, key;
    real v, f;
    real band_volts [0:BANDS*POINTS-1];
    for (int b = 0; b < BANDS; b++) count[b] = 0;
    fd = open();
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      items = $sscanf(line, "%s %d %f %f", key, code, v, f);
      if (items >= 1 && key == "ring") begin
        if (items != 4 || code < 0 || code >= BANDS || f <= 0.0)
          $fatal(1, "ring: garbled table line: %s", line);
        if (count[code] >= POINTS)
          $fatal(1, "ring: band %0d has more than %0d points", code, POINTS);
        band_volts[code*POINTS + count[code]] = v;
        table_hz[code*POINTS + count[code]] = f;
        count[code]++;
      end
    end
    $fclose(fd);

    // Every band at the vctrl points of band 0, in increasing order
    points = count[0];
    if (points < 2)
      $fatal(1, "ring: fewer than two vctrl points");
    for (int k = 0; k < points; k++)
      volts[k] = band_volts[k];
    for (int k = 1; k < points; k++)
      if (volts[k] <= volts[k-1])
        $fatal(1, "ring: vctrl points do not increase");
    for (int b = 0; b < BANDS; b++) begin
      if (count[b] != points)
        $fatal(1, "ring: band %0d has %0d points, band 0 has %0d", b, count[b], points);
      for (int k = 0; k < points; k++)
        if (band_volts[b*POINTS + k] != volts[k])
          $fatal(1, "ring: band %0d is not at the vctrl points of band 0", b);
    end
  endtask

  // Linear in vctrl, held at the table ends
  function automatic real tuning(int code, real v);
    int k;
    real x;
    if (v <= volts[0])
      return table_hz[code*POINTS];
    if (v >= volts[points-1])
      return table_hz[code*POINTS + points - 1];
    k = 0;
    while (v > volts[k+1]) k++;
    x = (v - volts[k]) / (volts[k+1] - volts[k]);
    return table_hz[code*POINTS + k] + x * (table_hz[code*POINTS + k + 1] - table_hz[code*POINTS + k]);
  endfunction

  // Frequency taken at every edge, so the phase advances by f dt each half cycle
  initial begin
    real wait_s;
    load();
    tap0 = 1'b0;
    forever begin
      if (park) begin
        tap0 = 1'b0;
        wait (!park);
      end
      frequency_hz = scale * tuning(band, vctrl);
      wait_s = 0.5 / frequency_hz + kick_cycles / frequency_hz;
      kick_cycles = 0.0;
      #(wait_s * 1.0e12) tap0 = ~tap0;
    end
  end

endmodule
