// Parameter files, lines `name value`; `#` comments and blank lines are skipped, any other
// line that is not one name and one number stops the run, and so does a file without a
// parameter. Included in a module, which defines param_apply(name, value): 1 where it took
// the parameter, 0 for a name it does not know. param_next is static because Icarus 13's
// $sscanf writes no string inside an automatic task.
integer param_fd, param_line_number, param_count;
string  param_path, param_text, param_rest;

task param_open(input string path);
  param_path = path;
  param_line_number = 0;
  param_count = 0;
  param_fd = $fopen(path, "r");
  if (param_fd == 0) $fatal(1, "%m: cannot open %s", path);
endtask

// the next `name value` pair of the open file; got = 0 at its end
task param_next(output logic got, output string name, output real value);
  integer count;
  got = 1'b0;
  while (!got && $fgets(param_text, param_fd)) begin
    param_line_number++;
    name = "";
    param_rest = "";
    if (param_blank(param_text)) continue;
    count = $sscanf(param_text, "%s %f %s", name, value, param_rest);
    if (count >= 1 && name.len() > 0 && name[0] == "#") continue;
    if (count != 2)
      $fatal(1, "%m: %s line %0d unparsable: %s", param_path, param_line_number, param_text);
    got = 1'b1;
    param_count++;
  end
  if (!got) begin
    $fclose(param_fd);
    if (param_count == 0) $fatal(1, "%m: %s holds no parameter", param_path);
  end
endtask

// a line of nothing but spaces, tabs and its line end
function automatic logic param_blank(input string text);
  param_blank = 1'b1;
  for (int k = 0; k < text.len(); k++)
    if (text[k] != " " && text[k] != "\t" && text[k] != "\n" && text[k] != "\r")
      param_blank = 1'b0;
endfunction

// every parameter of the file, through the including module's param_apply
task param_load(input string path);
  string name;
  real   value;
  logic  got;
  param_open(path);
  param_next(got, name, value);
  while (got) begin
    if (!param_apply(name, value))
      $fatal(1, "%m: %s line %0d: unknown parameter %s", param_path, param_line_number, name);
    param_next(got, name, value);
  end
endtask

// k where name is stem[k], k = 0..5; else -1
function automatic integer param_index(input string name, input string stem);
  param_index = -1;
  for (int k = 0; k < 6; k++) if (name == $sformatf("%s[%0d]", stem, k)) param_index = k;
endfunction
