`timescale 1ns/1ps

module ebeseg_model_replay_tb;

  real  drive_i = 0.0;
  real  drive_q = 0.0;
  logic phi1, phi2, phi3;
  real  out_i, out_q;

  ebeseg_model model (
    .drive_i(drive_i), .drive_q(drive_q),
    .phi1(phi1), .phi2(phi2), .phi3(phi3),
    .out_i(out_i), .out_q(out_q));

  string stimulus_path, record_path;
  real   sample_ns, stop_ns;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("record=%s", record_path)
        || !$value$plusargs("sample_ns=%f", sample_ns) || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "replay: needs +stimulus, +record, +sample_ns and +stop_ns");
    if (sample_ns <= 0.0 || stop_ns <= 0.0)
      $fatal(1, "replay: sample_ns and stop_ns must be above 0");
  end

  // stimulus, a line each: time_ns drive_i drive_q phi1 phi2 phi3
  initial begin : apply
    int file, count, level1, level2, level3;
    real moment, value_i, value_q;
    #0;
    file = $fopen(stimulus_path, "r");
    if (file == 0)
      $fatal(1, "replay: cannot open %0s", stimulus_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %f %d %d %d\n", moment, value_i, value_q, level1, level2, level3);
      if (count != 6)
        $fatal(1, "replay: unreadable line in %0s", stimulus_path);
      if (moment < $realtime)
        $fatal(1, "replay: stimulus time %g ns goes back", moment);
      #(moment - $realtime);
      drive_i = value_i;
      drive_q = value_q;
      {phi1, phi2, phi3} = {level1[0], level2[0], level3[0]};
    end
    $fclose(file);
  end

  // record
  initial begin : record
    int file;
    int k;
    #0;
    file = $fopen(record_path, "w");
    if (file == 0)
      $fatal(1, "replay: cannot write %0s", record_path);
    for (k = 0; k * sample_ns <= stop_ns; k++) begin
      #(k * sample_ns - $realtime);
      $fdisplay(file, "%.6f %.9e %.9e", $realtime, out_i, out_q);
    end
    $fclose(file);
    $finish;
  end

endmodule
