// Parameter files, lines `name value`; `#` comments and blank lines are skipped. Included in
// a module. param_next is static because Icarus 13's $sscanf writes no string inside an
// automatic task.
integer param_fd, param_line_number;
string  param_path, param_text, param_rest;

task param_open(input string path);
  param_path = path;
  param_line_number = 0;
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
    count = $sscanf(param_text, "%s %f %s", name, value, param_rest);
    if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
    if (count != 2)
      $fatal(1, "%m: %s line %0d unparsable: %s", param_path, param_line_number, param_text);
    got = 1'b1;
  end
  if (!got) $fclose(param_fd);
endtask

task param_unknown(input string name);
  $fatal(1, "%m: %s line %0d: unknown parameter %s", param_path, param_line_number, name);
endtask

// k where name is stem[k], k = 0..5; else -1
function automatic integer param_index(input string name, input string stem);
  param_index = -1;
  for (int k = 0; k < 6; k++) if (name == $sformatf("%s[%0d]", stem, k)) param_index = k;
endfunction
