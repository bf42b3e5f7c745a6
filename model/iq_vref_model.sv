// iq_vref real-number model

module iq_vref_model;

  // sizes
  localparam int CODES = 16;
  localparam int MID_CODE = 8;
  localparam int MAX_TEMPS = 64;
  localparam int MAX_VDDS = 16;
  localparam int MAX_NOISE = 256;
  localparam int MAX_FIELDS = 24;

  // physical constants
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;

  // kit's res_xhigh_po TC about 25 C, body by its sheet resistance, heads alone
  localparam real BODY_TC1 = -1.47e-3;
  localparam real BODY_TC1_PER_RS = -5e-7;
  localparam real BODY_TC2 = 2.7e-6;
  localparam real HEAD_TC1 = -4.3e-4;
  localparam real HEAD_TC2 = -1.3e-5;
  localparam real KIT_TNOM_C = 25.0;

  // solver bounds
  localparam real V1_TOP = 0.95;
  localparam real V1_BOTTOM = 0.30;
  localparam real V1_SCAN_STEP = 0.01;
  localparam real V1_TOLERANCE = 1e-10;
  localparam int V1_COUNT = 200;
  localparam real VEB_SPAN = 2.0;
  localparam real VEB_TOLERANCE = 1e-13;
  localparam int VEB_COUNT = 200;
  localparam real VOS_STEP = 1e-3;

  // settling band of the startup bench, as a share of the final Vref
  localparam real SETTLE_BAND = 0.01;

  // header
  string params_path;
  string corner;
  int line_number;
  int seed;
  int ntemp;
  int nvdd;
  int nnoise;
  real iref_a;
  real trise_s;
  real res_rs;
  real filter_r_ohm;
  real filter_tau_s;
  real filter_temp_c;
  real filter_c_f;
  real noise_temp_c;
  real core_heads;
  real trim_heads;
  real filter_heads;
  real noise_f_hz [0:MAX_NOISE-1];
  real amp_en [0:MAX_NOISE-1];
  real mirror_in3 [0:MAX_NOISE-1];

  // temperature blocks
  real temp_c [0:MAX_TEMPS-1];
  real n_ideal [0:MAX_TEMPS-1];
  real veb1_v [0:MAX_TEMPS-1];
  real dveb_v [0:MAX_TEMPS-1];
  real r1_ohm [0:MAX_TEMPS-1];
  real r2_ohm [0:MAX_TEMPS-1];
  real r2p_ohm [0:MAX_TEMPS-1];
  real tap1 [0:MAX_TEMPS-1];
  real tap2 [0:MAX_TEMPS-1];
  real amp_vos_v [0:MAX_TEMPS-1];
  real vd1_ref_v [0:MAX_TEMPS-1];
  real vd3_ref_v [0:MAX_TEMPS-1];
  real k2_dvd [0:MAX_TEMPS-1];
  real k3_dvd3 [0:MAX_TEMPS-1];
  real k3_dvd1 [0:MAX_TEMPS-1];
  real vdd_v [0:MAX_VDDS-1];
  real k2_ref [0:MAX_TEMPS-1][0:MAX_VDDS-1];
  real k3_ref [0:MAX_TEMPS-1][0:MAX_VDDS-1];
  real rtop_ohm [0:MAX_TEMPS-1];
  real rtap_ohm [0:MAX_TEMPS-1][0:CODES-1];

  // state
  bit loaded = 0;

  // parameters at the present point
  real at_temp_c;
  real at_vdd_v;
  real at_vt;
  real at_n;
  real at_veb1;
  real at_dveb;
  real at_r1;
  real at_r2;
  real at_r2p;
  real at_tap1;
  real at_tap2;
  real at_vos;
  real at_vd1_ref;
  real at_vd3_ref;
  real at_k2_ref;
  real at_k3_ref;
  real at_k2_dvd;
  real at_k3_dvd3;
  real at_k3_dvd1;
  real at_rtop;
  real at_rtap [0:CODES-1];
  real at_filter_r;

  // solution at the present point
  real sol_v1;
  real sol_v2;
  real sol_ie1;
  real sol_ie2;
  real sol_i1;
  real sol_i2;
  real sol_i3;

  // line fields
  string fields [0:MAX_FIELDS-1];
  int field_count;
  int file;

  // Errors

  function automatic void fail(input string reason);
    if (line_number > 0)
      $fatal(1, "iq_vref_model: %s line %0d: %s", params_path, line_number, reason);
    else
      $fatal(1, "iq_vref_model: %s", reason);
  endfunction

  function automatic void require(input bit condition, input string reason);
    if (!condition) fail(reason);
  endfunction

  // Text checks

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_real_text(input string text);
    int index;
    int digits;
    int exponent_digits;
    index = 0;
    digits = 0;

    // mantissa
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && is_digit(text[index])) begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 0;

    // exponent
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      exponent_digits = 0;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return index == text.len();
  endfunction

  function automatic bit is_integer_text(input string text);
    int index;
    index = 0;
    if (text.len() > 0 && text[0] == "-") index = 1;
    if (index >= text.len() || text.len() > 10) return 0;
    for (int position = index; position < text.len(); position++)
      if (!is_digit(text[position])) return 0;
    return 1;
  endfunction

  function automatic bit is_name_text(input string text);
    if (text.len() == 0) return 0;
    for (int index = 0; index < text.len(); index++)
      if (!(is_digit(text[index]) || (text[index] >= "a" && text[index] <= "z")
            || (text[index] >= "A" && text[index] <= "Z") || text[index] == "_"))
        return 0;
    return 1;
  endfunction

  // Conversions

  function automatic real to_real(input string text, input string what);
    real value;
    if (!is_real_text(text)) fail($sformatf("%s '%s' is not a number", what, text));
    if ($sscanf(text, "%f", value) != 1) fail($sformatf("%s '%s' does not convert", what, text));
    if (!(value == value) || value > 1e300 || value < -1e300)
      fail($sformatf("%s '%s' is not finite", what, text));
    return value;
  endfunction

  function automatic real number(input int index);
    string text;
    text = fields[index];
    return to_real(text, $sformatf("'%s' value %0d", fields[0], index));
  endfunction

  function automatic int whole(input int index);
    string text;
    text = fields[index];
    if (!is_integer_text(text)) fail($sformatf("'%s' value '%s' is not an integer", fields[0], text));
    return text.atoi();
  endfunction

  // Line reading

  function automatic void split(input string text);
    string token;
    byte character;
    field_count = 0;
    token = "";
    for (int index = 0; index <= text.len(); index++) begin
      if (index == text.len() || text[index] == " ") begin
        if (token.len() == 0) fail("empty field, so the line is not separated by single spaces");
        if (field_count == MAX_FIELDS) fail("too many fields");
        fields[field_count] = token;
        field_count++;
        token = "";
      end else begin
        character = text[index];
        if (character < 33 || character > 126) fail($sformatf("character code %0d in the line", character));
        token = {token, character};
      end
    end
  endfunction

  task automatic next_line(input string key, input int values);
    string text;
    string found;
    int length;

    // read one line
    if ($fgets(text, file) == 0) begin
      line_number++;
      fail($sformatf("the file ends before '%s'", key));
    end
    line_number++;

    // strip the newline
    length = text.len();
    if (length > 0 && text[length-1] == "\n") text = text.substr(0, length - 2);
    if (text.len() == 0) fail($sformatf("empty line where '%s' belongs", key));

    // check key and count
    split(text);
    found = fields[0];
    if (found != key) fail($sformatf("expected '%s', found '%s'", key, found));
    if (field_count != values + 1)
      fail($sformatf("'%s' needs %0d values, found %0d", key, values, field_count - 1));
  endtask

  // Loading

  task automatic load(input string path);
    string text;
    real value;
    params_path = path;
    line_number = 0;
    loaded = 0;

    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("cannot open parameter file %s", path));

    // read format and sizes
    next_line("iq_vref_params", 1);
    text = fields[1];
    require(text == "2", $sformatf("format version '%s', expected 2", text));
    next_line("corner", 1);
    corner = fields[1];
    require(is_name_text(corner), $sformatf("corner name '%s' is garbled", corner));
    next_line("seed", 1);
    seed = whole(1);
    require(seed >= 0, "seed is negative");
    next_line("ntemp", 1);
    ntemp = whole(1);
    require(ntemp >= 1 && ntemp <= MAX_TEMPS, $sformatf("ntemp %0d is outside 1..%0d", ntemp, MAX_TEMPS));
    next_line("nvdd", 1);
    nvdd = whole(1);
    require(nvdd >= 1 && nvdd <= MAX_VDDS, $sformatf("nvdd %0d is outside 1..%0d", nvdd, MAX_VDDS));
    next_line("nnoise", 1);
    nnoise = whole(1);
    require(nnoise >= 0 && nnoise <= MAX_NOISE, $sformatf("nnoise %0d is outside 0..%0d", nnoise, MAX_NOISE));

    // read the scalars
    next_line("iref_a", 1);
    iref_a = number(1);
    require(iref_a >= 1e-9 && iref_a <= 1e-3, "iref_a is outside 1 nA..1 mA");
    next_line("trise_s", 1);
    trise_s = number(1);
    require(trise_s >= 0 && trise_s < 1e-2, "trise_s is outside 0..10 ms");
    next_line("res_rs", 1);
    res_rs = number(1);
    require(res_rs >= 500 && res_rs <= 5000, "res_rs is outside 500..5000 ohm/sq");
    next_line("filter_r_ohm", 1);
    filter_r_ohm = number(1);
    require(filter_r_ohm > 0, "filter_r_ohm is not positive");
    next_line("filter_tau_s", 1);
    filter_tau_s = number(1);
    require(filter_tau_s > 0 && filter_tau_s < 1e-2, "filter_tau_s is outside 0..10 ms");
    filter_c_f = filter_tau_s / filter_r_ohm;
    next_line("filter_temp_c", 1);
    filter_temp_c = number(1);
    require(filter_temp_c >= -60 && filter_temp_c <= 175, "filter_temp_c is outside -60..175 C");
    next_line("noise_temp_c", 1);
    noise_temp_c = number(1);
    require(noise_temp_c >= -60 && noise_temp_c <= 175, "noise_temp_c is outside -60..175 C");
    next_line("head_share", 3);
    core_heads = number(1);
    trim_heads = number(2);
    filter_heads = number(3);
    require(core_heads >= 0 && core_heads < 0.05 && trim_heads >= 0 && trim_heads < 0.05
            && filter_heads >= 0 && filter_heads < 0.05, "head_share is outside 0..0.05");

    // read the noise table
    for (int row = 0; row < nnoise; row++) begin
      next_line("noise", 3);
      noise_f_hz[row] = number(1);
      amp_en[row] = number(2);
      mirror_in3[row] = number(3);
      require(noise_f_hz[row] > 0, "noise frequency is not positive");
      require(row == 0 || noise_f_hz[row] > noise_f_hz[row-1], "noise frequencies are not ascending");
      require(amp_en[row] >= 0 && mirror_in3[row] >= 0, "noise density is negative");
    end

    // read one block per temperature
    for (int block = 0; block < ntemp; block++) begin
      next_line("temp", 1);
      temp_c[block] = number(1);
      require(temp_c[block] >= -60 && temp_c[block] <= 175, "temperature is outside -60..175 C");
      require(block == 0 || temp_c[block] > temp_c[block-1], "temperatures are not ascending");

      next_line("core", 8);
      n_ideal[block] = number(1);
      veb1_v[block] = number(2);
      dveb_v[block] = number(3);
      r1_ohm[block] = number(4);
      r2_ohm[block] = number(5);
      r2p_ohm[block] = number(6);
      tap1[block] = number(7);
      tap2[block] = number(8);
      require(n_ideal[block] >= 0.8 && n_ideal[block] <= 1.3, "n is outside 0.8..1.3");
      require(veb1_v[block] > 0.2 && veb1_v[block] < 1.2, "veb1_v is outside 0.2..1.2 V");
      require(dveb_v[block] > 0 && dveb_v[block] < 0.2, "dveb_v is outside 0..0.2 V");
      require(r1_ohm[block] > 0 && r2_ohm[block] > 0 && r2p_ohm[block] > 0, "core resistance is not positive");
      require(tap1[block] > 0 && tap1[block] <= 1, "tap1 is outside 0..1");
      require(tap2[block] > 0 && tap2[block] <= 1, "tap2 is outside 0..1");

      next_line("amp", 1);
      amp_vos_v[block] = number(1);
      require(amp_vos_v[block] > -0.1 && amp_vos_v[block] < 0.1, "amp_vos_v is outside -0.1..0.1 V");

      next_line("mirror", 5);
      vd1_ref_v[block] = number(1);
      vd3_ref_v[block] = number(2);
      k2_dvd[block] = number(3);
      k3_dvd3[block] = number(4);
      k3_dvd1[block] = number(5);
      require(vd1_ref_v[block] > 0 && vd1_ref_v[block] < 2, "vd1_ref_v is outside 0..2 V");
      require(vd3_ref_v[block] > 0 && vd3_ref_v[block] < 2, "vd3_ref_v is outside 0..2 V");
      require(k2_dvd[block] > -1 && k2_dvd[block] < 1, "k2_dvd is outside -1..1 per V");
      require(k3_dvd3[block] > -1 && k3_dvd3[block] < 1, "k3_dvd3 is outside -1..1 per V");
      require(k3_dvd1[block] > -1 && k3_dvd1[block] < 1, "k3_dvd1 is outside -1..1 per V");

      // require the same supply points in every block
      for (int point = 0; point < nvdd; point++) begin
        next_line("vdd", 3);
        value = number(1);
        if (block == 0) vdd_v[point] = value;
        require(value > 0 && value < 5, "vdd_v is outside 0..5 V");
        require(value == vdd_v[point], "vdd points differ from the first temperature block");
        require(point == 0 || value > vdd_v[point-1], "vdd points are not ascending");
        k2_ref[block][point] = number(2);
        k3_ref[block][point] = number(3);
        require(k2_ref[block][point] > 0.5 && k2_ref[block][point] < 2, "k2_ref is outside 0.5..2");
        require(k3_ref[block][point] > 0.5 && k3_ref[block][point] < 2, "k3_ref is outside 0.5..2");
      end

      next_line("rtop", 1);
      rtop_ohm[block] = number(1);
      require(rtop_ohm[block] > 0, "rtop_ohm is not positive");

      next_line("rtap", CODES);
      for (int code = 0; code < CODES; code++) begin
        rtap_ohm[block][code] = number(code + 1);
        require(rtap_ohm[block][code] > 0, "rtap is not positive");
        require(code == 0 || rtap_ohm[block][code] > rtap_ohm[block][code-1], "rtap does not rise with code");
      end
      require(rtap_ohm[block][CODES-1] <= rtop_ohm[block] * (1 + 1e-9), "rtap of code 15 is above rtop");

      next_line("end", 0);
    end

    // reject anything after the last block
    if ($fgets(text, file) != 0) begin
      line_number++;
      fail("extra line after the last block");
    end
    $fclose(file);
    line_number = 0;
    loaded = 1;
  endtask

  // Interpolation

  function automatic real blend(input real low, input real high, input real weight);
    return low + weight * (high - low);
  endfunction

  // Resistance

  // R(temp) / R(25 C) of a res_xhigh_po path whose heads hold head_share of it at 25 C
  function automatic real kit_tc(input real temp, input real head_share);
    real delta;
    real head;
    real body;
    delta = temp - KIT_TNOM_C;
    head = 1.0 + HEAD_TC1 * delta + HEAD_TC2 * delta * delta;
    body = 1.0 + (BODY_TC1 + BODY_TC1_PER_RS * res_rs) * delta + BODY_TC2 * delta * delta;
    return head_share * head + (1.0 - head_share) * body;
  endfunction

  // a resistance measured at from_c, carried to to_c
  function automatic real carried(input real ohms, input real from_c, input real to_c, input real head_share);
    return ohms * kit_tc(to_c, head_share) / kit_tc(from_c, head_share);
  endfunction

  // a resistance between two grid temperatures, each neighbour carried to at_temp_c and then blended
  function automatic real between(input real low_ohms, input real high_ohms, input int low, input int high,
                                  input real weight, input real head_share);
    return blend(carried(low_ohms, temp_c[low], at_temp_c, head_share),
                 carried(high_ohms, temp_c[high], at_temp_c, head_share), weight);
  endfunction

  function automatic real thermal_voltage(input real temp);
    return BOLTZMANN * (temp + KELVIN) / CHARGE;
  endfunction

  task automatic set_point(input real temp, input real vdd);
    int low;
    int high;
    int vlow;
    int vhigh;
    real weight;
    real vweight;
    require(loaded, "no parameter file is loaded");

    // find the temperature interval
    require(temp >= temp_c[0] - 1e-9 && temp <= temp_c[ntemp-1] + 1e-9,
            $sformatf("temperature %g C is outside the file's %g..%g C", temp, temp_c[0], temp_c[ntemp-1]));
    low = 0;
    while (low < ntemp - 2 && temp > temp_c[low+1]) low++;
    high = (ntemp > 1) ? low + 1 : low;
    weight = (high == low) ? 0.0 : (temp - temp_c[low]) / (temp_c[high] - temp_c[low]);
    if (weight < 0) weight = 0;
    if (weight > 1) weight = 1;

    // find the supply interval
    require(vdd >= vdd_v[0] - 1e-9 && vdd <= vdd_v[nvdd-1] + 1e-9,
            $sformatf("vdd %g V is outside the file's %g..%g V", vdd, vdd_v[0], vdd_v[nvdd-1]));
    vlow = 0;
    while (vlow < nvdd - 2 && vdd > vdd_v[vlow+1]) vlow++;
    vhigh = (nvdd > 1) ? vlow + 1 : vlow;
    vweight = (vhigh == vlow) ? 0.0 : (vdd - vdd_v[vlow]) / (vdd_v[vhigh] - vdd_v[vlow]);
    if (vweight < 0) vweight = 0;
    if (vweight > 1) vweight = 1;

    // blend the block parameters
    at_temp_c = temp;
    at_vdd_v = vdd;
    at_vt = thermal_voltage(temp);
    at_n = blend(n_ideal[low], n_ideal[high], weight);
    at_veb1 = blend(veb1_v[low], veb1_v[high], weight);
    at_dveb = blend(dveb_v[low], dveb_v[high], weight);
    at_r1 = between(r1_ohm[low], r1_ohm[high], low, high, weight, core_heads);
    at_r2 = between(r2_ohm[low], r2_ohm[high], low, high, weight, core_heads);
    at_r2p = between(r2p_ohm[low], r2p_ohm[high], low, high, weight, core_heads);
    at_tap1 = blend(tap1[low], tap1[high], weight);
    at_tap2 = blend(tap2[low], tap2[high], weight);
    at_vos = blend(amp_vos_v[low], amp_vos_v[high], weight);
    at_vd1_ref = blend(vd1_ref_v[low], vd1_ref_v[high], weight);
    at_vd3_ref = blend(vd3_ref_v[low], vd3_ref_v[high], weight);
    at_k2_dvd = blend(k2_dvd[low], k2_dvd[high], weight);
    at_k3_dvd3 = blend(k3_dvd3[low], k3_dvd3[high], weight);
    at_k3_dvd1 = blend(k3_dvd1[low], k3_dvd1[high], weight);
    at_k2_ref = blend(blend(k2_ref[low][vlow], k2_ref[low][vhigh], vweight),
                      blend(k2_ref[high][vlow], k2_ref[high][vhigh], vweight), weight);
    at_k3_ref = blend(blend(k3_ref[low][vlow], k3_ref[low][vhigh], vweight),
                      blend(k3_ref[high][vlow], k3_ref[high][vhigh], vweight), weight);
    at_rtop = between(rtop_ohm[low], rtop_ohm[high], low, high, weight, trim_heads);
    for (int code = 0; code < CODES; code++)
      at_rtap[code] = between(rtap_ohm[low][code], rtap_ohm[high][code], low, high, weight, trim_heads);
    at_filter_r = carried(filter_r_ohm, filter_temp_c, temp, filter_heads);
  endtask

  // Core equations

  function automatic real veb1(input real current);
    return at_veb1 + at_n * at_vt * $ln(current / iref_a);
  endfunction

  function automatic real veb2(input real current);
    return at_veb1 - at_dveb + at_n * at_vt * $ln(current / iref_a);
  endfunction

  function automatic real emitter1(input real v1);
    return iref_a * $exp((v1 - at_veb1) / (at_n * at_vt));
  endfunction

  function automatic real emitter2_at(input real veb);
    return iref_a * $exp((veb - at_veb1 + at_dveb) / (at_n * at_vt));
  endfunction

  // Solve V2 = VEB2(IE2) + IE2*R1 for IE2 by bisection on VEB2, which keeps the bracket
  // finite for any V2.
  function automatic real emitter2(input real v2);
    real low;
    real high;
    real middle;
    low = v2 - VEB_SPAN;
    high = v2;
    if (low + emitter2_at(low) * at_r1 - v2 >= 0) fail($sformatf("branch 2 does not bracket at V2 = %g V", v2));
    for (int step = 0; step < VEB_COUNT; step++) begin
      if (high - low < VEB_TOLERANCE) return emitter2_at(0.5 * (low + high));
      middle = 0.5 * (low + high);
      if (middle + emitter2_at(middle) * at_r1 - v2 < 0) low = middle;
      else high = middle;
    end
    fail($sformatf("branch 2 does not converge in %0d steps at V2 = %g V", VEB_COUNT, v2));
    return 0.0;
  endfunction

  function automatic real amplifier_v2(input real v1);
    return (at_tap1 * v1 - at_vos) / at_tap2;
  endfunction

  function automatic real branch1_current(input real v1, input real ie1);
    return v1 / at_r2 + ie1;
  endfunction

  function automatic real branch2_current(input real v2, input real ie2);
    return v2 / at_r2p + ie2;
  endfunction

  function automatic real mirror_k2(input real v1, input real v2);
    return at_k2_ref + at_k2_dvd * (v2 - v1);
  endfunction

  // k3 depends on VD3 = k3*I1*rtop, so it is solved in closed form
  function automatic real mirror_k3(input real v1, input real i1);
    real denominator;
    denominator = 1.0 - at_k3_dvd3 * i1 * at_rtop;
    if (denominator <= 0) fail("mirror k3 has no positive solution");
    return (at_k3_ref - at_k3_dvd3 * at_vd3_ref + at_k3_dvd1 * (v1 - at_vd1_ref)) / denominator;
  endfunction

  function automatic real residual(input real v1);
    real v2;
    real i1;
    real i2;
    v2 = amplifier_v2(v1);
    i1 = branch1_current(v1, emitter1(v1));
    i2 = branch2_current(v2, emitter2(v2));
    return mirror_k2(v1, v2) * i1 - i2;
  endfunction

  // Solve

  // The scan runs down from the top so that it finds the live root first. Below about 0.6 V
  // the PNP currents vanish and resistor or offset mismatch alone sets the residual's sign.
  task automatic solve_core();
    real low;
    real high;
    real middle;
    bit found;
    bit converged;

    // bracket the live root
    high = V1_TOP;
    if (residual(high) <= 0) fail($sformatf("solve does not bracket at %g C, %g V: residual at %g V is not positive",
                                            at_temp_c, at_vdd_v, V1_TOP));
    found = 0;
    for (int step = 1; step <= $rtoi((V1_TOP - V1_BOTTOM) / V1_SCAN_STEP + 0.5) && !found; step++) begin
      low = V1_TOP - step * V1_SCAN_STEP;
      if (residual(low) <= 0) found = 1;
      else high = low;
    end
    if (!found) fail($sformatf("solve does not bracket at %g C, %g V between %g and %g V",
                               at_temp_c, at_vdd_v, V1_BOTTOM, V1_TOP));

    // bisect on V1
    converged = 0;
    for (int step = 0; step < V1_COUNT && !converged; step++) begin
      if (high - low < V1_TOLERANCE) converged = 1;
      else begin
        middle = 0.5 * (low + high);
        if (residual(middle) <= 0) low = middle;
        else high = middle;
      end
    end
    if (!converged) fail($sformatf("solve does not converge in %0d steps at %g C, %g V", V1_COUNT, at_temp_c, at_vdd_v));

    // keep the branch currents at the root
    sol_v1 = 0.5 * (low + high);
    sol_v2 = amplifier_v2(sol_v1);
    sol_ie1 = emitter1(sol_v1);
    sol_ie2 = emitter2(sol_v2);
    sol_i1 = branch1_current(sol_v1, sol_ie1);
    sol_i2 = branch2_current(sol_v2, sol_ie2);
    sol_i3 = mirror_k3(sol_v1, sol_i1) * sol_i1;
  endtask

  // Output

  function automatic real vtap(input int code);
    if (code < 0 || code >= CODES) fail($sformatf("code %0d is outside 0..15", code));
    return sol_i3 * at_rtap[code];
  endfunction

  // the tap's source resistance is about rtap, because M3 is a current source
  function automatic real tau(input int code);
    return filter_c_f * (at_filter_r + at_rtap[code]);
  endfunction

  // the bypass holds Rf shorted through start-up, so VREF settles with the tap's share of R3 against Cf
  function automatic real startup(input real vref);
    return trise_s + filter_c_f * at_rtap[MID_CODE] * $ln(vref / (SETTLE_BAND * vref));
  endfunction

  // dVtap/d(amp_vos_v) by a central difference, leaving the point's own solution in place
  task automatic offset_gain(input int code, output real gain);
    real nominal;
    real upper;
    nominal = at_vos;
    at_vos = nominal + VOS_STEP;
    solve_core();
    upper = vtap(code);
    at_vos = nominal - VOS_STEP;
    solve_core();
    gain = (upper - vtap(code)) / (2 * VOS_STEP);
    at_vos = nominal;
    solve_core();
  endtask

  // Noise density at VREF from the amplifier, M3, the tap's share of the string and the filter
  // resistor. PNP shot noise, the thermal noise of R1, R2 and R2', the M1 and M2 noise, and any
  // excess noise of the res_xhigh_po bodies are left out, so the whole-circuit .noise bench stays
  // the figure of record.
  function automatic real noise_density(input int row, input int code, input real gain);
    real four_kt;
    real lowpass;
    real omega_tau;
    real sources;
    four_kt = 4 * BOLTZMANN * (at_temp_c + KELVIN);
    omega_tau = 2 * 3.141592653589793 * noise_f_hz[row] * tau(code);
    lowpass = 1.0 / (1.0 + omega_tau * omega_tau);
    sources = (gain * amp_en[row]) ** 2 + (at_rtap[code] * mirror_in3[row]) ** 2 + four_kt * at_rtap[code];
    return $sqrt(lowpass * (sources + four_kt * at_filter_r));
  endfunction

endmodule
