// ==============================================================================
// ring_law_bench.sv   Ring model's tuning law at listed points
// ==============================================================================
`timescale 1ps/1fs

module ring_law_bench;

  logic [5:0] band = '0;
  real        vctrl = 0.0;
  logic       tap0;

  ring_model #(.PARKED(1'b1)) ring (
    .band  (band),
    .vctrl (vctrl),
    .tap0  (tap0)
  );

  // One "code vctrl" line a probe, answered as "law code vctrl Hz"
  initial begin
    string probes, line;
    int fd, status, items, code;
    real v;
    if (!$value$plusargs("probes=%s", probes))
      $fatal(1, "ring law bench: no +probes=FILE given");
    #1;
    fd = $fopen(probes, "r");
    if (fd == 0)
      $fatal(1, "ring law bench: cannot open %s", probes);
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      items = $sscanf(line, "%d %f", code, v);
      if (items == 2)
        $display("law %0d %0.9f %0.6f", code, v, ring.tuning(code, v));
    end
    $fclose(fd);
    $display("ring law bench done");
    $finish;
  end

endmodule
