`timescale 1ps/1ps

// The model's CTLE alone, driven by a recorded pad and vref on a 1 ps grid
// (+drive=FILE, lines 't_ps pad_mv vref_mv'), its output written to
// +out=FILE. It starts from the operating point of the first line, parked
// with +park. +dc=FILE instead writes the operating points of every line, and
// +nodes adds the five node voltages to every output line.
module ctle_model_tb;

  ctle_model ctle ();

  initial begin
    string tables, drive, out, dc_name, line;
    int    input_file, output_file, line_number, parked;
    real   t, pad, reference, expected_t, value;
    bit    solved, started, nodes;
    if (!$value$plusargs("tables=%s", tables)) ctle.reader.stop("no +tables=FOLDER given");
    if (!$value$plusargs("park=%d", parked)) parked = 0;
    nodes = $test$plusargs("nodes");
    ctle.load(tables);
    if ($value$plusargs("dc=%s", dc_name)) drive = dc_name;
    else if (!$value$plusargs("drive=%s", drive)) ctle.reader.stop("no +drive=FILE or +dc=FILE given");
    if (!$value$plusargs("out=%s", out)) ctle.reader.stop("no +out=FILE given");
    input_file = $fopen(drive, "r");
    if (input_file == 0) ctle.reader.stop($sformatf("cannot open %s", drive));
    output_file = $fopen(out, "w");
    if (output_file == 0) ctle.reader.stop($sformatf("cannot write %s", out));
    $fwrite(output_file, "# t_ps out_mv%s, the model's CTLE on %s\n",
            nodes ? " pad_gate_mv source_pad_mv source_ref_mv outp_mv outn_mv" : "", drive);
    line_number = 0;
    started = 1'b0;
    while ($fgets(line, input_file) != 0) begin
      line_number++;
      ctle.reader.split(line);
      if (ctle.reader.token_count == 0) continue;
      if (ctle.reader.token_count != 3 || !ctle.reader.is_number(ctle.reader.tokens[0])
          || !ctle.reader.is_number(ctle.reader.tokens[1]) || !ctle.reader.is_number(ctle.reader.tokens[2]))
        ctle.reader.stop($sformatf("%s line %0d: expected 't_ps pad_mv vref_mv'", drive, line_number));
      t = ctle.reader.number(ctle.reader.tokens[0]);
      pad = ctle.reader.number(ctle.reader.tokens[1]) * 1.0e-3;
      reference = ctle.reader.number(ctle.reader.tokens[2]) * 1.0e-3;
      if (dc_name != "") begin
        value = ctle.dc_output_mv(pad, reference, parked != 0, solved);
        if (!solved) ctle.reader.stop($sformatf("%s line %0d: no operating point", drive, line_number));
        // dc_output_mv leaves the state as it was, so the nodes need their own solve
        if (nodes) void'(ctle.dc(pad, reference, parked != 0, 1'b1));
      end else begin
        if (started && t != expected_t)
          ctle.reader.stop($sformatf("%s line %0d: %f ps, %f ps wanted on the 1 ps grid", drive, line_number, t,
                                     expected_t));
        if (!started) begin
          if (!ctle.dc(pad, reference, parked != 0, 1'b1))
            ctle.reader.stop($sformatf("%s line %0d: no operating point", drive, line_number));
          started = 1'b1;
        end else if (!ctle.step(pad, reference, parked != 0)) begin
          ctle.reader.stop($sformatf("%s line %0d: the equations are singular", drive, line_number));
        end
        value = ctle.output_mv();
        expected_t = t + 1.0;
      end
      $fwrite(output_file, "%0.1f %0.6f", t, value);
      if (nodes)
        for (int k = 0; k < ctle.NODES; k++) $fwrite(output_file, " %0.6f", 1.0e3 * ctle.v[k]);
      $fwrite(output_file, "\n");
    end
    $fclose(input_file);
    $fclose(output_file);
    $display("CTLE outside_grid=%0d lines=%0d", ctle.outside_grid, line_number);
    $finish;
  end

endmodule
