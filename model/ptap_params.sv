`timescale 1ps/1fs
// Fitted parameters of the real-number model and the table equations on them.
package ptap_params;

  // PARAMETERS
  real vdd_v;
  real temp_corner_c;
  real grid_vctl_v [3];
  int  grid_codes;
  real grid_code [3];
  int  grid_temps;
  real grid_temp_c [2];
  real stage_ps [2][3][3];  // temperature, code, vctl
  real pump_up_ua [3];
  real pump_dn_ua [3];
  real cap_ff;
  real pd_offset_ps;
  real pd_gain;          // detector and pump charge per ps of lag over the DC pump current
  real vmid_v, vfast_v, vlo_v, vhi_v;
  real preset_ohms;
  real conv_gain;
  real conv_dc_gain;
  real conv_trim_ps;
  real window_early_ps;  // tap10 high before this flags early
  real window_late_ps;   // tap10 low until this flags late
  bit  loaded = 1'b0;

  real file_value [string];
  string file_path;

  // FILE
  function automatic real required(string name);
    if (!file_value.exists(name)) $fatal(1, "%s: no value for %s", file_path, name);
    return file_value[name];
  endfunction

  function automatic int required_count(string name, int low, int high);
    real value = required(name);
    if (value != $floor(value) || value < low || value > high)
      $fatal(1, "%s: %s = %g is not a whole number from %0d to %0d", file_path, name, value, low, high);
    return int'(value);
  endfunction

  function automatic bit is_number(string token);
    string allowed = "0123456789+-.eE";
    bit found;
    if (token.len() == 0) return 1'b0;
    for (int i = 0; i < token.len(); i++) begin
      found = 1'b0;
      for (int j = 0; j < allowed.len(); j++) if (token.getc(i) == allowed.getc(j)) found = 1'b1;
      if (!found) return 1'b0;
    end
    return 1'b1;
  endfunction

  // One "name value" pair a line; "#" starts a comment.
  function automatic void read_file(string path);
    int fd;
    int line_number = 0;
    string text;
    string words [$];
    int start;
    real value;

    file_path = path;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);
    while ($fgets(text, fd) > 0) begin
      line_number++;
      words.delete();
      start = -1;
      for (int i = 0; i <= text.len(); i++) begin
        byte c = i < text.len() ? text.getc(i) : " ";
        if (c == "#") c = " ";
        if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
          if (start >= 0) words.push_back(text.substr(start, i - 1));
          start = -1;
          if (i < text.len() && text.getc(i) == "#") break;
        end else if (start < 0) start = i;
      end
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[1]) || $sscanf(words[1], "%f", value) != 1)
        $fatal(1, "%s:%0d: not a name and a number: %s", path, line_number, text);
      if (file_value.exists(words[0])) $fatal(1, "%s:%0d: %s given twice", path, line_number, words[0]);
      file_value[words[0]] = value;
    end
    $fclose(fd);
  endfunction

  function automatic void load(string path);
    read_file(path);
    vdd_v = required("vdd_v");
    temp_corner_c = required("temp_corner_c");
    for (int k = 0; k < 3; k++) grid_vctl_v[k] = required($sformatf("grid_vctl_%0d_v", k));
    grid_codes = required_count("grid_codes", 1, 3);
    for (int j = 0; j < grid_codes; j++) grid_code[j] = required($sformatf("grid_code_%0d", j));
    grid_temps = required_count("grid_temps", 1, 2);
    for (int i = 0; i < grid_temps; i++) grid_temp_c[i] = required($sformatf("grid_temp_%0d_c", i));
    for (int i = 0; i < grid_temps; i++)
      for (int j = 0; j < grid_codes; j++)
        for (int k = 0; k < 3; k++)
          stage_ps[i][j][k] = required($sformatf("stage_ps_t%0d_c%0d_v%0d", i, j, k));
    for (int k = 0; k < 3; k++) begin
      pump_up_ua[k] = required($sformatf("pump_up_ua_v%0d", k));
      pump_dn_ua[k] = required($sformatf("pump_dn_ua_v%0d", k));
    end
    cap_ff = required("cap_ff");
    pd_offset_ps = required("pd_offset_ps");
    pd_gain = required("pd_gain");
    vmid_v = required("vmid_v");
    vfast_v = required("vfast_v");
    vlo_v = required("vlo_v");
    vhi_v = required("vhi_v");
    preset_ohms = required("preset_ohms");
    conv_gain = required("conv_gain");
    conv_dc_gain = required("conv_dc_gain");
    conv_trim_ps = required("conv_trim_ps");
    window_early_ps = required("window_early_ps");
    window_late_ps = required("window_late_ps");
    check();
    loaded = 1'b1;
  endfunction

  // RANGES
  function automatic void check();
    assert (vdd_v > 0.5 && vdd_v < 1.0) else $fatal(1, "vdd_v = %g", vdd_v);
    assert (0.0 < grid_vctl_v[0] && grid_vctl_v[0] < grid_vctl_v[1] && grid_vctl_v[1] < grid_vctl_v[2]
            && grid_vctl_v[2] < vdd_v)
      else $fatal(1, "vctl grid %g %g %g is not ascending inside the supply",
                  grid_vctl_v[0], grid_vctl_v[1], grid_vctl_v[2]);
    for (int j = 1; j < grid_codes; j++)
      assert (grid_code[j] > grid_code[j - 1]) else $fatal(1, "table codes are not ascending");
    for (int j = 0; j < grid_codes; j++)
      assert (grid_code[j] >= 0 && grid_code[j] <= 63) else $fatal(1, "table code %g", grid_code[j]);
    if (grid_temps == 2)
      assert (grid_temp_c[1] > grid_temp_c[0]) else $fatal(1, "table temperatures are not ascending");
    for (int i = 0; i < grid_temps; i++)
      for (int j = 0; j < grid_codes; j++)
        for (int k = 0; k < 3; k++)
          assert (stage_ps[i][j][k] > 0.0) else $fatal(1, "stage_ps_t%0d_c%0d_v%0d is not positive", i, j, k);
    for (int k = 0; k < 3; k++)
      assert (pump_up_ua[k] > 0.0 && pump_dn_ua[k] > 0.0) else $fatal(1, "pump currents at vctl %0d", k);
    assert (cap_ff > 0.0) else $fatal(1, "cap_ff = %g", cap_ff);
    assert (pd_gain >= 0.5 && pd_gain <= 2.0) else $fatal(1, "pd_gain = %g", pd_gain);
    assert (0.0 < vlo_v && vlo_v < vmid_v && vmid_v < vhi_v && vhi_v < vdd_v && 0.0 < vfast_v && vfast_v < vdd_v)
      else $fatal(1, "ladder levels vlo %g, vmid %g, vhi %g, vfast %g", vlo_v, vmid_v, vhi_v, vfast_v);
    assert (preset_ohms > 0.0) else $fatal(1, "preset_ohms = %g", preset_ohms);
    assert (conv_gain > 0.0 && conv_gain < 2.0) else $fatal(1, "conv_gain = %g, outside the stable range", conv_gain);
    assert (conv_dc_gain > 1.0) else $fatal(1, "conv_dc_gain = %g", conv_dc_gain);
    assert (conv_trim_ps > 0.0) else $fatal(1, "conv_trim_ps = %g", conv_trim_ps);
    assert (window_early_ps < 0.0 && window_early_ps >= -60.0 && window_late_ps > 0.0 && window_late_ps <= 60.0)
      else $fatal(1, "sampler window %g to %g ps", window_early_ps, window_late_ps);
  endfunction

  // VCTL TABLES
  // A starved stage delays by its own fixed part plus its load's charge over the starving
  // current, which rises about linearly above a knee: t = a + b / (vctl - knee), through
  // the three table points. A quadratic through the same points read the line gain at
  // vmid 30% high (tt, ff), because the delay curves more than a parabola.
  function automatic real knee(real y0, real y1, real y2);
    real v0 = grid_vctl_v[0], v1 = grid_vctl_v[1], v2 = grid_vctl_v[2];
    real ratio;
    assert (y0 > y1 && y1 > y2) else $fatal(1, "stage delays %g %g %g do not fall with vctl", y0, y1, y2);
    ratio = (y0 - y1) / (y1 - y2) * (v2 - v1) / (v1 - v0);
    assert (ratio > 1.0 + 1.0e-6) else $fatal(1, "stage delays %g %g %g do not curve as a starved stage does", y0, y1, y2);
    return (ratio * v0 - v2) / (ratio - 1.0);
  endfunction

  // Below the knee the stage carries no current, so the delay is held at MAX_DELAY_PS.
  localparam real MAX_DELAY_PS = 1.0e5;

  function automatic real delay_in_vctl(real y0, real y1, real y2, real v);
    real v0 = grid_vctl_v[0], v1 = grid_vctl_v[1];
    real corner = knee(y0, y1, y2);
    real charge = (y0 - y1) / (1.0 / (v0 - corner) - 1.0 / (v1 - corner));
    real fixed = y0 - charge / (v0 - corner);
    if (v <= corner) return MAX_DELAY_PS;
    return fixed + charge / (v - corner) < MAX_DELAY_PS ? fixed + charge / (v - corner) : MAX_DELAY_PS;
  endfunction

  // PUMP TABLE
  function automatic real quadratic(real y0, real y1, real y2, real v);
    real v0 = grid_vctl_v[0], v1 = grid_vctl_v[1], v2 = grid_vctl_v[2];
    return y0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2))
         + y1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
         + y2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1));
  endfunction

  // STAGE DELAY
  function automatic real delay_at_temp(int i, real code, real vctl);
    int j;
    real low, high;
    if (grid_codes == 1) return delay_in_vctl(stage_ps[i][0][0], stage_ps[i][0][1], stage_ps[i][0][2], vctl);
    j = 0;
    while (j < grid_codes - 2 && code > grid_code[j + 1]) j++;
    low = delay_in_vctl(stage_ps[i][j][0], stage_ps[i][j][1], stage_ps[i][j][2], vctl);
    high = delay_in_vctl(stage_ps[i][j + 1][0], stage_ps[i][j + 1][1], stage_ps[i][j + 1][2], vctl);
    return low + (high - low) * (code - grid_code[j]) / (grid_code[j + 1] - grid_code[j]);
  endfunction

  function automatic real stage_delay(real code, real vctl, real temp_c);
    real cold, hot;
    assert (loaded) else $fatal(1, "stage delay asked for before the parameter file was read");
    cold = delay_at_temp(0, code, vctl);
    if (grid_temps == 1) return cold;
    hot = delay_at_temp(1, code, vctl);
    return cold + (hot - cold) * (temp_c - grid_temp_c[0]) / (grid_temp_c[1] - grid_temp_c[0]);
  endfunction

  // PUMP CURRENTS
  // Past the grid's ends each current holds its end value, and the source (up) or
  // sink (down) then falls linearly to zero at its own rail as it loses headroom.
  function automatic real pump_up_current(real vctl);
    real v0 = grid_vctl_v[0], v2 = grid_vctl_v[2];
    real edge_ua;
    if (vctl < v0) return pump_up_ua[0];
    if (vctl <= v2) return quadratic(pump_up_ua[0], pump_up_ua[1], pump_up_ua[2], vctl);
    edge_ua = pump_up_ua[2];
    return vctl >= vdd_v ? 0.0 : edge_ua * (vdd_v - vctl) / (vdd_v - v2);
  endfunction

  function automatic real pump_dn_current(real vctl);
    real v0 = grid_vctl_v[0], v2 = grid_vctl_v[2];
    if (vctl > v2) return pump_dn_ua[2];
    if (vctl >= v0) return quadratic(pump_dn_ua[0], pump_dn_ua[1], pump_dn_ua[2], vctl);
    return vctl <= 0.0 ? 0.0 : pump_dn_ua[0] * vctl / v0;
  endfunction

endpackage
