`timescale 1ps/1ps

// The CTLE as its own circuit. Its five nodes are the input device's gate
// behind the pad switch, both sources and both outputs, with the pad and vref
// as inputs. Each node sums the currents and charges of the netlist's
// resistors and capacitors and of the devices' tables (DC current and terminal
// charges at the corner, each device with its own mismatch draw), and the
// nodal equations are integrated by BDF2 at 1 ps with one Newton iteration a
// step. Units inside are V, mA, kohm, fF, ps and fC.
module ctle_model;

  localparam int  NODES           = 5;
  localparam int  GATE            = 0;
  localparam int  SOURCE_PAD      = 1;
  localparam int  SOURCE_REF      = 2;
  localparam int  OUTP            = 3;
  localparam int  OUTN            = 4;
  localparam int  PAIR_CAPACITY   = 65536;
  localparam int  SWITCH_CAPACITY = 16384;
  localparam real STEP_PS         = 1.0;
  localparam int  DC_ITERATIONS   = 200;
  localparam real DC_LIMIT_V      = 0.05;
  localparam real LEAKAGE         = 1.0e-5;
  // columns of a pair table, the gate charge last so that a device whose
  // gate is no node can leave it out
  localparam int  CURRENT         = 0;
  localparam int  DRAIN_CHARGE    = 1;
  localparam int  SOURCE_CHARGE   = 2;
  localparam int  GATE_CHARGE     = 3;

  localparam string KEYS = {"vdd_mv r_tail_pad_ohm r_tail_ref_ohm r_deg_ohm c_deg_ff r_load_p_ohm r_load_n_ohm ",
                            "c_gate_ff c_source_pad_ff c_source_ref_ff c_outp_ff c_outn_ff ",
                            "pair_vgs_first_mv pair_vgs_step_mv pair_vgs_count pair_vds_first_mv pair_vds_step_mv ",
                            "pair_vds_count pair_vsb_first_mv pair_vsb_step_mv pair_vsb_count ",
                            "switch_first_mv switch_step_mv switch_count"};

  table_file reader ();

  // elements
  real vdd;
  real r_tail_pad, r_tail_ref, r_deg, c_deg, r_load_p, r_load_n;
  real c_gate, c_source_pad, c_source_ref, c_outp, c_outn;
  real g_tail_pad, g_tail_ref, g_deg, g_load_p, g_load_n;

  // Pair tables: current, drain, source and gate charge of each input device
  // on a grid of vgs (fastest), vds and vsb. Switch table: the switches'
  // current into the gate node and their charge there, on a grid of the gate
  // (fastest) and the pad.
  real pair_first [3];
  real pair_step [3];
  real pair_per_step [3];
  int  pair_count [3];
  real pair [2][4][PAIR_CAPACITY];
  real switch_first, switch_step, switch_per_step;
  int  switch_count;
  real switch_table [2][SWITCH_CAPACITY];
  int  outside_grid = 0;
  bit  counting = 1'b0;

  // node voltages and charges of the last two steps
  real v [NODES];
  real v_last [NODES];
  real charge_last [NODES];
  real charge_before [NODES];

  // work areas of one evaluation
  real current [NODES];
  real charge [NODES];
  real conductance [NODES][NODES];
  real capacitance [NODES][NODES];
  real matrix [NODES][NODES];
  real rhs [NODES];
  real device_value [4];
  real device_slope [4][3];

  // tables

  task automatic load(input string folder);
    int rows;
    reader.folder = folder;
    reader.read_keys("ctle.txt");
    reader.expect_keys("ctle.txt", KEYS);
    vdd          = reader.value_of["vdd_mv"] * 1.0e-3;
    r_tail_pad   = reader.value_of["r_tail_pad_ohm"] * 1.0e-3;
    r_tail_ref   = reader.value_of["r_tail_ref_ohm"] * 1.0e-3;
    r_deg        = reader.value_of["r_deg_ohm"] * 1.0e-3;
    r_load_p     = reader.value_of["r_load_p_ohm"] * 1.0e-3;
    r_load_n     = reader.value_of["r_load_n_ohm"] * 1.0e-3;
    c_deg        = reader.value_of["c_deg_ff"];
    c_gate       = reader.value_of["c_gate_ff"];
    c_source_pad = reader.value_of["c_source_pad_ff"];
    c_source_ref = reader.value_of["c_source_ref_ff"];
    c_outp       = reader.value_of["c_outp_ff"];
    c_outn       = reader.value_of["c_outn_ff"];
    if (vdd <= 0.0 || r_tail_pad <= 0.0 || r_tail_ref <= 0.0 || r_deg <= 0.0 || r_load_p <= 0.0 || r_load_n <= 0.0)
      reader.stop("ctle.txt: vdd and every resistor must be positive");
    g_tail_pad = 1.0 / r_tail_pad;
    g_tail_ref = 1.0 / r_tail_ref;
    g_deg      = 1.0 / r_deg;
    g_load_p   = 1.0 / r_load_p;
    g_load_n   = 1.0 / r_load_n;
    if (c_deg < 0.0 || c_gate < 0.0 || c_source_pad < 0.0 || c_source_ref < 0.0 || c_outp < 0.0 || c_outn < 0.0)
      reader.stop("ctle.txt: a capacitor is negative");

    grid_axis("pair_vgs", pair_first[0], pair_step[0], pair_count[0]);
    grid_axis("pair_vds", pair_first[1], pair_step[1], pair_count[1]);
    grid_axis("pair_vsb", pair_first[2], pair_step[2], pair_count[2]);
    grid_axis("switch", switch_first, switch_step, switch_count);
    for (int k = 0; k < 3; k++) pair_per_step[k] = 1.0 / pair_step[k];
    switch_per_step = 1.0 / switch_step;
    rows = pair_count[0] * pair_count[1] * pair_count[2];
    if (rows > PAIR_CAPACITY) reader.stop($sformatf("ctle.txt: the pair grid has %0d points, at most %0d", rows,
                                                    PAIR_CAPACITY));
    if (switch_count * switch_count > SWITCH_CAPACITY)
      reader.stop($sformatf("ctle.txt: the switch grid has %0d points, at most %0d", switch_count * switch_count,
                            SWITCH_CAPACITY));

    // currents in uA and charges in fC
    for (int device = 0; device < 2; device++) begin
      reader.read_table((device == 0) ? "ctle_n1.txt" : "ctle_n2.txt", 4, rows);
      for (int row = 0; row < rows; row++) begin
        pair[device][CURRENT][row] = reader.cells[4 * row] * 1.0e-3;
        pair[device][GATE_CHARGE][row] = reader.cells[4 * row + 1];
        pair[device][DRAIN_CHARGE][row] = reader.cells[4 * row + 2];
        pair[device][SOURCE_CHARGE][row] = reader.cells[4 * row + 3];
      end
      check_pair(device);
    end
    reader.read_table("ctle_switch.txt", 2, switch_count * switch_count);
    for (int row = 0; row < switch_count * switch_count; row++) begin
      switch_table[0][row] = reader.cells[2 * row] * 1.0e-3;
      switch_table[1][row] = reader.cells[2 * row + 1];
    end
    check_switch();
  endtask

  task automatic grid_axis(input string name, output real first, output real step, output int count);
    real counted;
    first = reader.value_of[{name, "_first_mv"}] * 1.0e-3;
    step = reader.value_of[{name, "_step_mv"}] * 1.0e-3;
    counted = reader.value_of[{name, "_count"}];
    count = $rtoi(counted);
    if (real'(count) != counted || count < 2 || step <= 0.0)
      reader.stop($sformatf("ctle.txt: the %s axis needs a positive step and a whole count of 2 or more", name));
  endtask

  // A device's current must not fall as its gate or drain rises, and its gate
  // charge must not fall as its gate rises, so a table whose terminals or
  // columns are swapped stops here instead of giving a plausible wrong lane.
  // The tolerance of 10 nA passes the gate's own leakage into the drain.
  task automatic check_pair(input int device);
    int at, next;
    string name;
    name = (device == 0) ? "ctle_n1.txt" : "ctle_n2.txt";
    for (int k = 0; k < pair_count[2]; k++)
      for (int j = 0; j < pair_count[1]; j++)
        for (int i = 0; i < pair_count[0]; i++) begin
          at = i + pair_count[0] * (j + pair_count[1] * k);
          if (pair_first[1] + j * pair_step[1] > 0.0 && pair[device][CURRENT][at] < -LEAKAGE)
            reader.stop($sformatf("%s: the drain current is negative at vgs %0.3f V, vds %0.3f V", name,
                                  pair_first[0] + i * pair_step[0], pair_first[1] + j * pair_step[1]));
          if (i > 0) begin
            next = at - 1;
            if (pair[device][CURRENT][at] < pair[device][CURRENT][next] - LEAKAGE)
              reader.stop($sformatf("%s: the drain current falls as vgs rises to %0.3f V", name,
                                    pair_first[0] + i * pair_step[0]));
            if (pair[device][GATE_CHARGE][at] < pair[device][GATE_CHARGE][next] - 1.0e-6)
              reader.stop($sformatf("%s: the gate charge falls as vgs rises to %0.3f V", name,
                                    pair_first[0] + i * pair_step[0]));
          end
          if (j > 0 && pair[device][CURRENT][at] < pair[device][CURRENT][at - pair_count[0]] - LEAKAGE)
            reader.stop($sformatf("%s: the drain current falls as vds rises to %0.3f V", name,
                                  pair_first[1] + j * pair_step[1]));
        end
  endtask

  // The switches carry current from the pad into the gate node, more as the
  // pad rises and less as the gate rises.
  task automatic check_switch();
    int at;
    for (int pad = 0; pad < switch_count; pad++)
      for (int gate = 0; gate < switch_count; gate++) begin
        at = gate + switch_count * pad;
        if (gate > 0 && switch_table[0][at] > switch_table[0][at - 1] + LEAKAGE)
          reader.stop($sformatf("ctle_switch.txt: the current into the gate rises with the gate at %0.3f V",
                                switch_first + gate * switch_step));
        if (pad > 0 && switch_table[0][at] < switch_table[0][at - switch_count] - LEAKAGE)
          reader.stop($sformatf("ctle_switch.txt: the current into the gate falls as the pad rises to %0.3f V",
                                switch_first + pad * switch_step));
      end
  endtask

  // devices

  // One grid coordinate: the grid cell below it and the fraction across it,
  // which runs past 0 or 1 where the coordinate leaves the grid, so the edge
  // cell extends in a straight line.
  function automatic void locate(input real coordinate, input real first, input real per_step, input int count,
                                 output int below, output real fraction);
    real position;
    position = (coordinate - first) * per_step;
    if (counting && (position < 0.0 || position > real'(count - 1))) outside_grid++;
    below = (position < 0.0) ? 0 : $rtoi(position);
    if (below > count - 2) below = count - 2;
    fraction = position - below;
  endfunction

  // Current and charges of pair device `device` at its terminal voltages,
  // with their slopes against vg, vd and vs: trilinear on the grid, along vgs,
  // then vds, then vsb. The gate charge is left out where the gate is no node.
  function automatic void pair_device(input int device, input real vg, input real vd, input real vs,
                                      input int columns);
    int  gate_below, drain_below, body_below, at, row, plane;
    real x, y, z, x00, x10, x01, x11, d00, d10, d01, d11, y0, y1, dy0, dy1, dx0, dx1;
    real along_gs, along_ds, along_sb;
    locate(vg - vs, pair_first[0], pair_per_step[0], pair_count[0], gate_below, x);
    locate(vd - vs, pair_first[1], pair_per_step[1], pair_count[1], drain_below, y);
    locate(vs, pair_first[2], pair_per_step[2], pair_count[2], body_below, z);
    row = pair_count[0];
    plane = pair_count[0] * pair_count[1];
    at = gate_below + row * drain_below + plane * body_below;
    for (int column = 0; column < columns; column++) begin
      // along vgs at the four corners of vds and vsb
      d00 = pair[device][column][at + 1] - pair[device][column][at];
      d10 = pair[device][column][at + row + 1] - pair[device][column][at + row];
      d01 = pair[device][column][at + plane + 1] - pair[device][column][at + plane];
      d11 = pair[device][column][at + plane + row + 1] - pair[device][column][at + plane + row];
      x00 = pair[device][column][at] + x * d00;
      x10 = pair[device][column][at + row] + x * d10;
      x01 = pair[device][column][at + plane] + x * d01;
      x11 = pair[device][column][at + plane + row] + x * d11;

      // along vds, then vsb
      dy0 = x10 - x00;
      dy1 = x11 - x01;
      y0 = x00 + y * dy0;
      y1 = x01 + y * dy1;
      dx0 = d00 + y * (d10 - d00);
      dx1 = d01 + y * (d11 - d01);
      device_value[column] = y0 + z * (y1 - y0);
      along_gs = (dx0 + z * (dx1 - dx0)) * pair_per_step[0];
      along_ds = (dy0 + z * (dy1 - dy0)) * pair_per_step[1];
      along_sb = (y1 - y0) * pair_per_step[2];

      // from (vgs, vds, vsb) to (vg, vd, vs)
      device_slope[column][0] = along_gs;
      device_slope[column][1] = along_ds;
      device_slope[column][2] = along_sb - along_gs - along_ds;
    end
  endfunction

  // The switches' current into the gate node and their charge there, with
  // slopes against the gate voltage (index 0) and the pad (index 1).
  real switch_value [2];
  real switch_slope [2][2];

  function automatic void switches(input real gate, input real pad);
    int  gate_below, pad_below, at;
    real x, y, low_gate, high_gate, low, high;
    locate(gate, switch_first, switch_per_step, switch_count, gate_below, x);
    locate(pad, switch_first, switch_per_step, switch_count, pad_below, y);
    at = gate_below + switch_count * pad_below;
    for (int column = 0; column < 2; column++) begin
      low_gate = switch_table[column][at + 1] - switch_table[column][at];
      high_gate = switch_table[column][at + switch_count + 1] - switch_table[column][at + switch_count];
      low = switch_table[column][at] + x * low_gate;
      high = switch_table[column][at + switch_count] + x * high_gate;
      switch_value[column] = low + y * (high - low);
      switch_slope[column][0] = (low_gate + y * (high_gate - low_gate)) * switch_per_step;
      switch_slope[column][1] = (high - low) * switch_per_step;
    end
  endfunction

  // nodal equations

  // Currents leaving each node through its resistors and devices, each node's
  // charge, and their slopes against the node voltages.
  function automatic void evaluate(input real gate, input real source_pad, input real source_ref, input real outp,
                                   input real outn, input real pad, input real reference);
    real drain_current;
    real node [NODES];
    node[GATE] = gate;
    node[SOURCE_PAD] = source_pad;
    node[SOURCE_REF] = source_ref;
    node[OUTP] = outp;
    node[OUTN] = outn;
    for (int k = 0; k < NODES; k++) begin
      current[k] = 0.0;
      charge[k] = 0.0;
      for (int j = 0; j < NODES; j++) begin
        conductance[k][j] = 0.0;
        capacitance[k][j] = 0.0;
      end
    end

    // pad switch into the gate
    switches(node[GATE], pad);
    current[GATE] -= switch_value[0];
    conductance[GATE][GATE] -= switch_slope[0][0];
    charge[GATE] += switch_value[1];
    capacitance[GATE][GATE] += switch_slope[1][0];

    // n1: gate, outn, source_pad
    pair_device(0, node[GATE], node[OUTN], node[SOURCE_PAD], 4);
    drain_current = device_value[CURRENT];
    current[OUTN] += drain_current;
    current[SOURCE_PAD] -= drain_current;
    charge[GATE] += device_value[GATE_CHARGE];
    charge[OUTN] += device_value[DRAIN_CHARGE];
    charge[SOURCE_PAD] += device_value[SOURCE_CHARGE];
    stamp_device(GATE, OUTN, SOURCE_PAD, 1'b1);

    // n2: vref, outp, source_ref
    pair_device(1, reference, node[OUTP], node[SOURCE_REF], 3);
    drain_current = device_value[CURRENT];
    current[OUTP] += drain_current;
    current[SOURCE_REF] -= drain_current;
    charge[OUTP] += device_value[DRAIN_CHARGE];
    charge[SOURCE_REF] += device_value[SOURCE_CHARGE];
    stamp_device(GATE, OUTP, SOURCE_REF, 1'b0);

    // tails and degeneration
    current[SOURCE_PAD] += node[SOURCE_PAD] * g_tail_pad + (node[SOURCE_PAD] - node[SOURCE_REF]) * g_deg;
    current[SOURCE_REF] += node[SOURCE_REF] * g_tail_ref + (node[SOURCE_REF] - node[SOURCE_PAD]) * g_deg;
    conductance[SOURCE_PAD][SOURCE_PAD] += g_tail_pad + g_deg;
    conductance[SOURCE_PAD][SOURCE_REF] -= g_deg;
    conductance[SOURCE_REF][SOURCE_REF] += g_tail_ref + g_deg;
    conductance[SOURCE_REF][SOURCE_PAD] -= g_deg;
    charge[SOURCE_PAD] += c_source_pad * node[SOURCE_PAD] + c_deg * (node[SOURCE_PAD] - node[SOURCE_REF]);
    charge[SOURCE_REF] += c_source_ref * node[SOURCE_REF] + c_deg * (node[SOURCE_REF] - node[SOURCE_PAD]);
    capacitance[SOURCE_PAD][SOURCE_PAD] += c_source_pad + c_deg;
    capacitance[SOURCE_PAD][SOURCE_REF] -= c_deg;
    capacitance[SOURCE_REF][SOURCE_REF] += c_source_ref + c_deg;
    capacitance[SOURCE_REF][SOURCE_PAD] -= c_deg;

    // loads, routes and slicers
    current[OUTP] += (node[OUTP] - vdd) * g_load_p;
    current[OUTN] += (node[OUTN] - vdd) * g_load_n;
    conductance[OUTP][OUTP] += g_load_p;
    conductance[OUTN][OUTN] += g_load_n;
    charge[GATE] += c_gate * node[GATE];
    charge[OUTP] += c_outp * node[OUTP];
    charge[OUTN] += c_outn * node[OUTN];
    capacitance[GATE][GATE] += c_gate;
    capacitance[OUTP][OUTP] += c_outp;
    capacitance[OUTN][OUTN] += c_outn;
  endfunction

  // The last device's slopes into the rows of its drain, source and (when its
  // gate is a node) gate. The drain current enters the drain row and leaves
  // the source row.
  function automatic void stamp_device(input int gate, input int drain, input int source, input bit gate_is_node);
    int terminal [3];
    terminal[0] = gate;
    terminal[1] = drain;
    terminal[2] = source;
    for (int k = 0; k < 3; k++) begin
      if (k == 0 && !gate_is_node) continue;
      conductance[drain][terminal[k]] += device_slope[CURRENT][k];
      conductance[source][terminal[k]] -= device_slope[CURRENT][k];
      if (gate_is_node) capacitance[gate][terminal[k]] += device_slope[GATE_CHARGE][k];
      capacitance[drain][terminal[k]] += device_slope[DRAIN_CHARGE][k];
      capacitance[source][terminal[k]] += device_slope[SOURCE_CHARGE][k];
    end
  endfunction

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Gaussian elimination with partial pivoting: matrix * x = rhs, x into rhs.
  function automatic bit eliminate();
    int  pivot;
    real factor, swap, inverse [NODES];
    for (int column = 0; column < NODES; column++) begin
      pivot = column;
      for (int row = column + 1; row < NODES; row++)
        if (magnitude(matrix[row][column]) > magnitude(matrix[pivot][column])) pivot = row;
      if (matrix[pivot][column] == 0.0) return 1'b0;
      if (pivot != column) begin
        for (int k = 0; k < NODES; k++) begin
          swap = matrix[column][k];
          matrix[column][k] = matrix[pivot][k];
          matrix[pivot][k] = swap;
        end
        swap = rhs[column];
        rhs[column] = rhs[pivot];
        rhs[pivot] = swap;
      end
      inverse[column] = 1.0 / matrix[column][column];
      for (int row = column + 1; row < NODES; row++) begin
        factor = matrix[row][column] * inverse[column];
        for (int k = column; k < NODES; k++) matrix[row][k] -= factor * matrix[column][k];
        rhs[row] -= factor * rhs[column];
      end
    end
    for (int row = NODES - 1; row >= 0; row--) begin
      for (int k = row + 1; k < NODES; k++) rhs[row] -= matrix[row][k] * rhs[k];
      rhs[row] *= inverse[row];
    end
    return 1'b1;
  endfunction

  // Parked, the park switch holds the gate at vref and the pad switch is open.
  function automatic void park_gate(input real gate, input real reference);
    for (int k = 0; k < NODES; k++) matrix[GATE][k] = 0.0;
    matrix[GATE][GATE] = 1.0;
    rhs[GATE] = reference - gate;
  endfunction

  // operating point, from the last state or a fresh guess
  function automatic bit dc(input real pad, input real reference, input bit parked, input bit fresh);
    real largest;
    if (fresh) begin
      v[GATE] = parked ? reference : pad;
      v[SOURCE_PAD] = 0.5 * v[GATE];
      v[SOURCE_REF] = 0.5 * reference;
      v[OUTP] = 0.75 * vdd;
      v[OUTN] = 0.75 * vdd;
    end
    for (int iteration = 0; iteration < DC_ITERATIONS; iteration++) begin
      evaluate(v[GATE], v[SOURCE_PAD], v[SOURCE_REF], v[OUTP], v[OUTN], pad, reference);
      for (int k = 0; k < NODES; k++) begin
        for (int j = 0; j < NODES; j++) matrix[k][j] = conductance[k][j];
        rhs[k] = -current[k];
      end
      if (parked) park_gate(v[GATE], reference);
      if (!eliminate()) return 1'b0;
      largest = 0.0;
      for (int k = 0; k < NODES; k++) begin
        if (rhs[k] > DC_LIMIT_V) rhs[k] = DC_LIMIT_V;
        if (rhs[k] < -DC_LIMIT_V) rhs[k] = -DC_LIMIT_V;
        v[k] += rhs[k];
        if (magnitude(rhs[k]) > largest) largest = magnitude(rhs[k]);
      end
      if (largest < 1.0e-9) begin
        evaluate(v[GATE], v[SOURCE_PAD], v[SOURCE_REF], v[OUTP], v[OUTN], pad, reference);
        for (int k = 0; k < NODES; k++) begin
          v_last[k] = v[k];
          charge_last[k] = charge[k];
          charge_before[k] = charge[k];
        end
        return 1'b1;
      end
    end
    return 1'b0;
  endfunction

  // One BDF2 step of STEP_PS: i(v) + (3 q(v) - 4 q_last + q_before) / 2h = 0,
  // linearised once about the extrapolated voltages.
  function automatic bit step(input real pad, input real reference, input bit parked);
    real guess [NODES];
    for (int k = 0; k < NODES; k++) guess[k] = 2.0 * v[k] - v_last[k];
    counting = 1'b1;
    evaluate(guess[GATE], guess[SOURCE_PAD], guess[SOURCE_REF], guess[OUTP], guess[OUTN], pad, reference);
    counting = 1'b0;
    for (int k = 0; k < NODES; k++) begin
      rhs[k] = -(current[k] + (3.0 * charge[k] - 4.0 * charge_last[k] + charge_before[k]) / (2.0 * STEP_PS));
      for (int j = 0; j < NODES; j++) matrix[k][j] = conductance[k][j] + 1.5 / STEP_PS * capacitance[k][j];
    end
    if (parked) park_gate(guess[GATE], reference);
    if (!eliminate()) return 1'b0;
    for (int k = 0; k < NODES; k++) begin
      v_last[k] = v[k];
      v[k] = guess[k] + rhs[k];
      charge_before[k] = charge_last[k];
      charge_last[k] = charge[k];
      for (int j = 0; j < NODES; j++) charge_last[k] += capacitance[k][j] * rhs[j];
    end
    return 1'b1;
  endfunction

  function automatic real output_mv();
    return 1.0e3 * (v[OUTP] - v[OUTN]);
  endfunction

  // The output at an operating point, the state left as it was.
  function automatic real dc_output_mv(input real pad, input real reference, input bit parked, output bit solved);
    real kept [4][NODES];
    real result;
    for (int k = 0; k < NODES; k++) begin
      kept[0][k] = v[k];
      kept[1][k] = v_last[k];
      kept[2][k] = charge_last[k];
      kept[3][k] = charge_before[k];
    end
    solved = dc(pad, reference, parked, 1'b1);
    result = output_mv();
    for (int k = 0; k < NODES; k++) begin
      v[k] = kept[0][k];
      v_last[k] = kept[1][k];
      charge_last[k] = kept[2][k];
      charge_before[k] = kept[3][k];
    end
    return result;
  endfunction

endmodule
