package nitdsm_values;

  localparam int NAMES = 49;

  localparam string NAME [NAMES] = '{
    "period", "reference", "rin", "c1", "cg1",
    "ru1", "ru2", "ru3", "ru4", "ru5", "ru6", "ru7",
    "driver_delay", "line_delay", "r2", "c2", "cvg", "cg2",
    "rff1", "rff2", "rf", "cx", "cg3",
    "int1_gain_db", "int1_gbw", "int1_lead", "int1_lag", "int1_delay", "int1_limit",
    "int2_gain_db", "int2_gbw", "int2_lead", "int2_lag", "int2_delay", "int2_limit",
    "summer_gain_db", "summer_gbw", "summer_lead", "summer_lag", "summer_delay", "summer_limit",
    "threshold1", "threshold2", "threshold3", "threshold4", "threshold5", "threshold6", "threshold7",
    "noise_density"
  };

  real value [string];

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  // digits, an optional point and fraction, an optional exponent, and nothing after
  function automatic bit is_number(string text);
    int k = 0;
    int digits = 0;
    if (k < text.len() && (text.getc(k) == "+" || text.getc(k) == "-")) k++;
    while (k < text.len() && text.getc(k) >= "0" && text.getc(k) <= "9") begin k++; digits++; end
    if (k < text.len() && text.getc(k) == ".") begin
      k++;
      while (k < text.len() && text.getc(k) >= "0" && text.getc(k) <= "9") begin k++; digits++; end
    end
    if (digits == 0) return 0;
    if (k < text.len() && (text.getc(k) == "e" || text.getc(k) == "E")) begin
      k++;
      digits = 0;
      if (k < text.len() && (text.getc(k) == "+" || text.getc(k) == "-")) k++;
      while (k < text.len() && text.getc(k) >= "0" && text.getc(k) <= "9") begin k++; digits++; end
      if (digits == 0) return 0;
    end
    return k == text.len();
  endfunction

  function automatic bit known(string name);
    foreach (NAME[k]) if (NAME[k] == name) return 1;
    return 0;
  endfunction

  // split a line into blank-separated words, after dropping any comment
  function automatic void words(string line, ref string list[$]);
    string word = "";
    list.delete();
    for (int k = 0; k < line.len(); k++) begin
      byte c = line.getc(k);
      if (c == "#") break;
      if (is_space(c)) begin
        if (word.len() > 0) list.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word.len() > 0) list.push_back(word);
  endfunction

  function automatic void read(string path);
    int file;
    int number = 0;
    string line;
    string list[$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    value.delete();
    while ($fgets(line, file) > 0) begin
      number++;
      words(line, list);
      if (list.size() == 0) continue;
      if (list.size() != 2)
        $fatal(1, "%s line %0d: expected a name and a value, found %0d words", path, number, list.size());
      if (!known(list[0])) $fatal(1, "%s line %0d: unknown name %s", path, number, list[0]);
      if (value.exists(list[0])) $fatal(1, "%s line %0d: %s is given twice", path, number, list[0]);
      if (!is_number(list[1])) $fatal(1, "%s line %0d: %s is not a number", path, number, list[1]);
      value[list[0]] = list[1].atoreal();
    end
    $fclose(file);
    foreach (NAME[k]) if (!value.exists(NAME[k])) $fatal(1, "%s: no value for %s", path, NAME[k]);
  endfunction

  function automatic real get(string name);
    if (!value.exists(name)) $fatal(1, "no value for %s", name);
    return value[name];
  endfunction

  // a run setting given as +name=value, or its default
  function automatic real setting(string name, real default_value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if (!is_number(text)) $fatal(1, "+%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  function automatic longint count_setting(string name, longint default_value, longint least);
    real number = setting(name, real'(default_value));
    if (number != real'(longint'(number)) || number < real'(least))
      $fatal(1, "+%s must be a whole number of at least %0d", name, least);
    return longint'(number);
  endfunction

  function automatic string path_setting(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0) $fatal(1, "no +%s= given", name);
    return text;
  endfunction

endpackage
