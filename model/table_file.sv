`timescale 1ps/1ps

// Reader of the lane model's table files: numbers in columns, or keys with
// one number each, after a first comment line saying what made the file.
module table_file;

  string folder = "";
  string tokens [8];
  int    token_count;
  bit    comment_only;
  real   cells [$];
  int    cell_rows;
  real   value_of [string];
  string key_order [$];

  function automatic void stop(input string message);
    $display("FAIL lane_model: %s (tables in %s)", message, folder);
    $fatal(1, "lane_model stopped");
  endfunction

  function automatic void split(input string line);
    int cut, start;
    byte c;
    cut = line.len();
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        cut = i;
        break;
      end
    token_count = 0;
    start = -1;
    for (int i = 0; i <= cut; i++) begin
      c = (i < cut) ? line[i] : 8'h20;
      if (c == 8'h20 || c == 8'h09 || c == 8'h0d || c == 8'h0a) begin
        if (start >= 0) begin
          if (token_count < 8) tokens[token_count] = line.substr(start, i - 1);
          token_count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
    comment_only = (token_count == 0) && (cut < line.len());
  endfunction

  // Strict number syntax, because $sscanf takes the leading number of "12x"
  // and its return value at the end of the string differs between simulators.
  function automatic bit is_number(input string token);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
    while (i < token.len() && token[i] >= "0" && token[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < token.len() && token[i] == ".") begin
      i++;
      while (i < token.len() && token[i] >= "0" && token[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (i < token.len() && (token[i] == "e" || token[i] == "E")) begin
      i++;
      exponent_digits = 0;
      if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
      while (i < token.len() && token[i] >= "0" && token[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == token.len();
  endfunction

  function automatic real number(input string token);
    real value;
    void'($sscanf(token, "%f", value));
    return value;
  endfunction

  // a table file of the folder, opened for reading
  function automatic int open_table(input string name);
    int fd;
    fd = $fopen({folder, "/", name}, "r");
    if (fd == 0) stop($sformatf("cannot open %s", name));
    return fd;
  endfunction

  // The next line that holds fields, split into tokens; 0 at the end of the
  // file. The first line must be a comment saying what made the file.
  function automatic bit next_fields(input int fd, input string name, inout int line_number);
    string line;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      split(line);
      if (line_number == 1 && !comment_only)
        stop($sformatf("%s must begin with a comment line saying what made it", name));
      if (token_count != 0) return 1'b1;
    end
    return 1'b0;
  endfunction

  // rows of numbers into cells, row by row
  task automatic read_table(input string name, input int columns, input int rows_wanted);
    int fd, line_number;
    fd = open_table(name);
    cells.delete();
    cell_rows = 0;
    line_number = 0;
    while (next_fields(fd, name, line_number)) begin
      if (token_count != columns)
        stop($sformatf("%s line %0d: %0d fields, %0d wanted", name, line_number, token_count, columns));
      for (int i = 0; i < columns; i++) begin
        if (!is_number(tokens[i]))
          stop($sformatf("%s line %0d: '%s' is not a number", name, line_number, tokens[i]));
        cells.push_back(number(tokens[i]));
      end
      cell_rows++;
    end
    $fclose(fd);
    if (rows_wanted > 0 && cell_rows != rows_wanted)
      stop($sformatf("%s has %0d rows, %0d wanted", name, cell_rows, rows_wanted));
    if (cell_rows < 2)
      stop($sformatf("%s has %0d rows", name, cell_rows));
  endtask

  // 'key value' lines into value_of, each key once
  task automatic read_keys(input string name);
    int fd, line_number;
    fd = open_table(name);
    value_of.delete();
    key_order.delete();
    line_number = 0;
    while (next_fields(fd, name, line_number)) begin
      if (token_count != 2 || !is_number(tokens[1]))
        stop($sformatf("%s line %0d: expected 'key value'", name, line_number));
      if (value_of.exists(tokens[0]))
        stop($sformatf("%s line %0d: key '%s' given twice", name, line_number, tokens[0]));
      value_of[tokens[0]] = number(tokens[1]);
      key_order.push_back(tokens[0]);
    end
    $fclose(fd);
  endtask

  // The keys read must be exactly the wanted ones (a blank-separated list),
  // so a misspelt key stops.
  task automatic expect_keys(input string name, input string wanted);
    string names [$];
    int    start;
    bit    known;
    start = 0;
    for (int i = 0; i <= wanted.len(); i++)
      if (i == wanted.len() || wanted[i] == " ") begin
        if (i > start) names.push_back(wanted.substr(start, i - 1));
        start = i + 1;
      end
    foreach (key_order[i]) begin
      known = 1'b0;
      foreach (names[j]) if (names[j] == key_order[i]) known = 1'b1;
      if (!known) stop($sformatf("%s: unknown key '%s'", name, key_order[i]));
    end
    foreach (names[j])
      if (!value_of.exists(names[j])) stop($sformatf("%s lacks a key (%s)", name, names[j]));
  endtask

endmodule
