// iq_vref model testbench

module tb_iq_vref_model;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;

  // round-number parameters with the ideal diode law
  localparam real IREF_A = 2e-6;
  localparam real N_IDEAL = 1.0;
  localparam real VEB1_27C_V = 0.75;
  localparam real VEB1_SLOPE_V_PER_C = -1.6e-3;
  localparam real R1_OHM = 30e3;
  localparam real R2_OHM = 240e3;
  localparam real TAP = 0.75;
  localparam real RTAP_BASE_OHM = 100e3;
  localparam real RTAP_STEP_OHM = 1e3;
  localparam real RTOP_OHM = 120e3;
  localparam real FILTER_R_OHM = 1e6;
  localparam real FILTER_TAU_S = 50e-6;
  localparam real TRISE_S = 10e-6;
  localparam real RES_RS = 2000;

  // kit's TC, written out again so that the model's own functions are not checked against themselves
  localparam real BODY_TC1 = -1.47e-3 - 5e-7 * RES_RS;
  localparam real BODY_TC2 = 2.7e-6;
  localparam real HEAD_TC1 = -4.3e-4;
  localparam real HEAD_TC2 = -1.3e-5;
  localparam real FILE_TEMP_C = 27.0;
  localparam real CORE_HEADS = 0.004;
  localparam real FILTER_HEADS = 0.04;

  // The model solves to 1e-10 V and the file holds 10 digits, so 1 uV leaves ample room.
  localparam real TOLERANCE_V = 1e-6;

  iq_vref_model model ();

  string folder;
  string test_case;
  string path;
  string lines [0:255];
  int line_count;
  int checks;
  int failures;
  real worst;

  // Parameter file

  function automatic real veb1_at(input real temp);
    return VEB1_27C_V + VEB1_SLOPE_V_PER_C * (temp - 27.0);
  endfunction

  function automatic real vt_at(input real temp);
    return BOLTZMANN * (temp + KELVIN) / CHARGE;
  endfunction

  // R(temp) / R(27 C) of a resistor whose heads hold the given share at 25 C
  function automatic real kit_scale(input real temp, input real heads);
    real now;
    real file;
    now = heads * (1 + HEAD_TC1 * (temp - 25) + HEAD_TC2 * (temp - 25) ** 2)
          + (1 - heads) * (1 + BODY_TC1 * (temp - 25) + BODY_TC2 * (temp - 25) ** 2);
    file = heads * (1 + HEAD_TC1 * (FILE_TEMP_C - 25) + HEAD_TC2 * (FILE_TEMP_C - 25) ** 2)
           + (1 - heads) * (1 + BODY_TC1 * (FILE_TEMP_C - 25) + BODY_TC2 * (FILE_TEMP_C - 25) ** 2);
    return now / file;
  endfunction

  function automatic void add(input string text);
    lines[line_count] = text;
    line_count++;
  endfunction

  function automatic void build_ideal();
    string rtap;
    real temps [0:2];
    real scale;
    temps[0] = -40;
    temps[1] = 27;
    temps[2] = 105;
    line_count = 0;

    // write the header
    add("iq_vref_params 2");
    add("corner ideal");
    add("seed 0");
    add("ntemp 3");
    add("nvdd 3");
    add("nnoise 2");
    add($sformatf("iref_a %.10g", IREF_A));
    add($sformatf("trise_s %.10g", TRISE_S));
    add($sformatf("res_rs %.10g", RES_RS));
    add($sformatf("filter_r_ohm %.10g", FILTER_R_OHM));
    add($sformatf("filter_tau_s %.10g", FILTER_TAU_S));
    add("filter_temp_c 27");
    add("noise_temp_c 27");
    add($sformatf("head_share %.10g %.10g %.10g", CORE_HEADS, CORE_HEADS, FILTER_HEADS));
    add("noise 1000 5e-08 1e-14");
    add("noise 100000 2e-08 1e-14");

    // write one block per temperature, every resistor following the kit's TC from 27 C
    for (int block = 0; block < 3; block++) begin
      scale = kit_scale(temps[block], CORE_HEADS);
      add($sformatf("temp %.10g", temps[block]));
      add($sformatf("core %.10g %.10g %.10g %.10g %.10g %.10g %.10g %.10g", N_IDEAL, veb1_at(temps[block]),
                    N_IDEAL * vt_at(temps[block]) * $ln(8.0), scale * R1_OHM, scale * R2_OHM, scale * R2_OHM,
                    TAP, TAP));
      add("amp 0");
      add("mirror 0.75 0.6 0 0 0");
      add("vdd 1.62 1 1");
      add("vdd 1.8 1 1");
      add("vdd 1.98 1 1");
      add($sformatf("rtop %.10g", scale * RTOP_OHM));
      rtap = "rtap";
      for (int code = 0; code < 16; code++)
        rtap = {rtap, $sformatf(" %.10g", scale * (RTAP_BASE_OHM + code * RTAP_STEP_OHM))};
      add(rtap);
      add("end");
    end
  endfunction

  task automatic write_lines(input string name);
    int file;
    path = {folder, "/", name};
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb: cannot write %s", path);
    for (int index = 0; index < line_count; index++) $fdisplay(file, "%s", lines[index]);
    $fclose(file);
  endtask

  // Checks

  function automatic void check(input string what, input real got, input real expected, input real tolerance);
    checks++;
    if (got - expected > worst) worst = got - expected;
    if (expected - got > worst) worst = expected - got;
    if (got - expected > tolerance || expected - got > tolerance) begin
      failures++;
      $display("FAIL %s: model %.12g, expected %.12g", what, got, expected);
    end
  endfunction

  // First-order closed form with R1 carrying IE2 alone, k2 = k3 = 1 and no offset
  task automatic check_point(input real temp, input real vdd);
    real vt;
    real emitter;
    real v1;
    real vref;
    real r1;
    real r2;
    real scale;
    vt = vt_at(temp);
    scale = kit_scale(temp, CORE_HEADS);
    r1 = scale * R1_OHM;
    r2 = scale * R2_OHM;
    emitter = N_IDEAL * vt * $ln(8.0) / r1;
    v1 = veb1_at(temp) + N_IDEAL * vt * $ln(emitter / IREF_A);

    model.set_point(temp, vdd);
    model.solve_core();
    check($sformatf("V1 at %g C, %g V", temp, vdd), model.sol_v1, v1, TOLERANCE_V);
    for (int code = 0; code < 16; code += 7) begin
      vref = scale * (RTAP_BASE_OHM + code * RTAP_STEP_OHM) / r2 * (v1 + r2 / r1 * N_IDEAL * vt * $ln(8.0));
      check($sformatf("Vref at %g C, %g V, code %0d", temp, vdd, code), model.vtap(code), vref, TOLERANCE_V);
    end
    $display("tb: %g C, %g V, scale %.6f: V1 %.9f V, Vref(8) %.9f V", temp, vdd, scale, model.sol_v1, model.vtap(8));
  endtask

  task automatic check_solve();
    real tau;
    real rtap;

    // check grid points, and temperatures between them where the resistors follow the kit's TC
    build_ideal();
    write_lines("ideal.params");
    model.load(path);
    check_point(-40, 1.62);
    check_point(27, 1.8);
    check_point(105, 1.98);
    check_point(0, 1.7);
    check_point(60, 1.8);

    // check the filter and start-up where the file measured the filter
    model.set_point(27, 1.8);
    model.solve_core();
    tau = FILTER_TAU_S * (1 + (RTAP_BASE_OHM + 8 * RTAP_STEP_OHM) / FILTER_R_OHM);
    check("tau at code 8, 27 C", model.tau(8), tau, 1e-15);
    check("start-up, 27 C", model.startup(model.vtap(8)),
          TRISE_S + FILTER_TAU_S / FILTER_R_OHM * (RTAP_BASE_OHM + 8 * RTAP_STEP_OHM) * $ln(100.0), 1e-12);

    // check them at -40 C, with Rf carried from 27 C along its heads' and body's TC
    model.set_point(-40, 1.8);
    model.solve_core();
    rtap = kit_scale(-40, CORE_HEADS) * (RTAP_BASE_OHM + 8 * RTAP_STEP_OHM);
    tau = FILTER_TAU_S / FILTER_R_OHM * (kit_scale(-40, FILTER_HEADS) * FILTER_R_OHM + rtap);
    // the file holds ten digits, so the checks are relative
    check("tau at code 8, -40 C", model.tau(8), tau, 1e-9 * tau);
    check("start-up, -40 C", model.startup(model.vtap(8)), TRISE_S + FILTER_TAU_S / FILTER_R_OHM * rtap * $ln(100.0), 1e-12);
  endtask

  // Broken files, one per run, since the load ends the run with $fatal

  task automatic write_broken();
    build_ideal();
    if (test_case == "truncated") line_count = line_count - 4;
    else if (test_case == "garbled") lines[18] = "amp 0.0o1";
    else if (test_case == "extra") add("end");
    else if (test_case == "misordered") begin
      lines[18] = lines[19];
      lines[19] = "amp 0";
    end
    else if (test_case == "nonphysical") lines[17] = "core 1.5 0.8 0.05 30000 240000 240000 0.75 0.75";
    else if (test_case == "negative") lines[17] = "core 1 0.8 0.05 -30000 240000 240000 0.75 0.75";
    else if (test_case == "tap") lines[17] = "core 1 0.8 0.05 30000 240000 240000 1.25 0.75";
    else if (test_case == "heads") lines[13] = "head_share 0.004 0.5 0.04";
    else $fatal(1, "tb: unknown case %s", test_case);
    write_lines({test_case, ".params"});
  endtask

  initial begin
    if (!$value$plusargs("folder=%s", folder)) $fatal(1, "tb: +folder=DIR is missing");
    if (!$value$plusargs("case=%s", test_case)) test_case = "solve";
    checks = 0;
    failures = 0;
    worst = 0;

    if (test_case == "solve") begin
      check_solve();
      $display("tb: %0d checks, %0d failed, largest difference %.3g", checks, failures, worst);
      if (failures > 0) $fatal(1, "tb: solve case failed");
      $display("tb: pass");
    end else begin
      if (test_case == "missing") path = {folder, "/absent.params"};
      else write_broken();
      $display("tb: loading %s", path);
      model.load(path);
      $display("tb: FAIL the %s file was accepted", test_case);
    end
    $finish(0);
  end

endmodule
