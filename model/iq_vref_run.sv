// iq_vref model run

module iq_vref_run;

  localparam real START_VDD_V = 1.8;
  localparam int MAX_TEMPS = 64;

  iq_vref_model model ();

  string params_path;
  string out_path;
  string temps_text;
  string token;
  byte character;
  int out;
  int count;
  real temps [0:MAX_TEMPS-1];
  real ref_temp;
  real vref;
  real gain;

  initial begin
    // read plusargs
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "iq_vref_run: +params=FILE is missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "iq_vref_run: +out=FILE is missing");
    model.load(params_path);

    // pick the temperatures
    count = 0;
    if ($value$plusargs("temps=%s", temps_text)) begin
      token = "";
      for (int index = 0; index <= temps_text.len(); index++) begin
        if (index == temps_text.len() || temps_text[index] == ",") begin
          if (count == MAX_TEMPS) $fatal(1, "iq_vref_run: more than %0d temperatures", MAX_TEMPS);
          temps[count] = model.to_real(token, "+temps entry");
          count++;
          token = "";
        end else begin
          character = temps_text[index];
          token = {token, character};
        end
      end
    end else begin
      for (int block = 0; block < model.ntemp; block++) temps[block] = model.temp_c[block];
      count = model.ntemp;
    end
    ref_temp = model.noise_temp_c;
    if ($value$plusargs("ref_temp=%s", token)) ref_temp = model.to_real(token, "+ref_temp");

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "iq_vref_run: cannot write %s", out_path);
    $fdisplay(out, "corner %s", model.corner);

    // write Vref over temperature, supply and code
    for (int index = 0; index < count; index++) begin
      for (int point = 0; point < model.nvdd; point++) begin
        model.set_point(temps[index], model.vdd_v[point]);
        model.solve_core();
        for (int code = 0; code < model.CODES; code++)
          $fdisplay(out, "vref %.10g %.10g %0d %.10g", temps[index], model.vdd_v[point], code, model.vtap(code));
        $fdisplay(out, "solve %.10g %.10g %.10g %.10g %.10g", temps[index], model.vdd_v[point],
                  model.sol_v1, model.sol_i1, model.sol_i3);
      end
    end

    // write filter, start-up and offset gain at the reference point
    model.set_point(ref_temp, START_VDD_V);
    model.solve_core();
    for (int code = 0; code < model.CODES; code++) $fdisplay(out, "tau_s %0d %.10g", code, model.tau(code));
    vref = model.vtap(model.MID_CODE);
    $fdisplay(out, "startup_s %.10g", model.startup(vref));
    model.offset_gain(model.MID_CODE, gain);
    $fdisplay(out, "gain_vos %.10g", gain);

    // write the noise at the file's noise temperature
    if (model.nnoise > 0) begin
      model.set_point(model.noise_temp_c, START_VDD_V);
      model.solve_core();
      model.offset_gain(model.MID_CODE, gain);
      for (int row = 0; row < model.nnoise; row++)
        $fdisplay(out, "noise %.10g %.10g", model.noise_f_hz[row], model.noise_density(row, model.MID_CODE, gain));
    end

    $fdisplay(out, "done");
    $fclose(out);
    $finish(0);
  end

endmodule
