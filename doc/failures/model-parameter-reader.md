# Model read no parameters from a good file

Cause: the parameter reader in `model/ptap_params.sv` took each line with `$sscanf(line, "%s %f %s", ...)` and kept the pair when two fields matched. Verilator's `$sscanf` returns -1, not 2, when the text ends before the third conversion, so every line of `tests/cases/model_params_tt.txt` was dropped and the first run stopped on "no value for vdd_v".

Fix: the reader splits each line into words itself, requires exactly a name and a number (checked character by character), and converts the number alone with `%f`. A third word, a bad number or a repeated name is fatal with the line number.
