// Real-number model of the hackle modulator core, one update a clock. Both
// integrators follow the switched-capacitor equations with finite OTA gain, and
// each ph2 step settles as a two-pole loop with slewing, so the quantizer sees
// v2 move through ph2 and decides after its delay. A reversal inside the lock
// window waits for the window to end, and the bit is lost when that decision
// comes after the DFF edge. Offsets, supply coupling and input-referred noise
// (seeded Gaussian samples) are added to the int1 input.
`timescale 1ns / 1ps

module hackle_model (
    input  logic clk,
    input  logic bias_en,
    input  logic clk_en,
    input  logic int_rst,
    input  real  vin_fs,
    input  real  vdda_ripple,
    output logic data
);

  localparam real PI = 3.14159265358979;
  localparam real FULL_SCALE_V = 0.8;

  // parameters, nominal until a file is read
  real period_ns = 390.625;
  real gap_ns = 2.5;
  real a1 = 0.2;
  real a2 = 0.5;
  real b2 = 0.2;
  real gain1_db = 80.0;
  real gain2_db = 80.0;
  real ugf1_mhz = 12.0;
  real ugf2_mhz = 20.0;
  real pm1_deg = 80.0;
  real pm2_deg = 80.0;
  real slew1_v_us = 8.0;
  real slew2_v_us = 8.0;
  real kick1 = 0.0;
  real kick2 = 0.0;
  real offset1_mv = 0.0;
  real offset2_mv = 0.0;
  real offset_q_mv = 0.0;
  real delay_ns = 50.0;
  real lock_ns = 60.0;
  real coupling_fs_v = 0.0;
  real noise_uv = 0.0;
  integer seed = 1;

  // integrator and trigger state
  real v1 = 0.0, v2 = 0.0;
  logic running = 1'b0;
  logic q = 1'b1;
  logic want = 1'b1;
  real t_change = -1.0e9;
  real t_flip = 0.0;

  // derived
  real alpha1, gamma1, alpha2, gamma2;
  real slew1, slew2;
  real wu1, wn1, zeta1, wu2, wn2, zeta2;
  real t_on;

  task automatic read_parameters;
    string path, name;
    integer fd, status;
    real value;
    if (!$value$plusargs("model_params=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("hackle_model: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s %f\n", name, value);
      if (status != 2) begin
        if ($feof(fd)) break;
        $display("hackle_model: %s: unreadable line", path);
        $fatal(1);
      end
      if (name == "period_ns") period_ns = value;
      else if (name == "gap_ns") gap_ns = value;
      else if (name == "a1") a1 = value;
      else if (name == "a2") a2 = value;
      else if (name == "b2") b2 = value;
      else if (name == "gain1_db") gain1_db = value;
      else if (name == "gain2_db") gain2_db = value;
      else if (name == "ugf1_mhz") ugf1_mhz = value;
      else if (name == "ugf2_mhz") ugf2_mhz = value;
      else if (name == "pm1_deg") pm1_deg = value;
      else if (name == "pm2_deg") pm2_deg = value;
      else if (name == "slew1_v_us") slew1_v_us = value;
      else if (name == "slew2_v_us") slew2_v_us = value;
      else if (name == "kick1") kick1 = value;
      else if (name == "kick2") kick2 = value;
      else if (name == "offset1_mv") offset1_mv = value;
      else if (name == "offset2_mv") offset2_mv = value;
      else if (name == "offset_q_mv") offset_q_mv = value;
      else if (name == "delay_ns") delay_ns = value;
      else if (name == "lock_ns") lock_ns = value;
      else if (name == "coupling_fs_v") coupling_fs_v = value;
      else if (name == "noise_uv") noise_uv = value;
      else if (name == "seed") seed = $rtoi(value);
      else begin
        $display("hackle_model: %s: unknown parameter %s", path, name);
        $fatal(1);
      end
    end
    $fclose(fd);
  endtask

  // Loop of two poles with crossover wu and margin pm: L = K / (s (1 + s/p2)),
  // p2 = wu tan(pm), closed loop wn^2 = K p2, zeta = p2 / (2 wn). A margin
  // above 89 degrees (a zero near crossover) is taken as 89, a single pole.
  task automatic loop_poles(input real ugf_mhz, input real pm_deg, output real wu, output real wn,
                            output real zeta);
    real p2, k;
    wu = 2.0 * PI * ugf_mhz * 1.0e-3;
    p2 = wu * $tan(((pm_deg < 89.0) ? pm_deg : 89.0) * PI / 180.0);
    k = wu * $sqrt(1.0 + (wu / p2) * (wu / p2));
    wn = $sqrt(k * p2);
    zeta = p2 / (2.0 * wn);
  endtask

  // Switched-capacitor integrator with OTA gain A and input ratios summing to s:
  // v[n+1] (1 + (1 + s)/A) = v[n] (1 + 1/A) + inputs.
  task automatic integrator(input real gain_db, input real ratio_sum, output real alpha,
                            output real gamma);
    real a;
    a = 10.0 ** (gain_db / 20.0);
    gamma = 1.0 / (1.0 + (1.0 + ratio_sum) / a);
    alpha = (1.0 + 1.0 / a) * gamma;
  endtask

  // fraction of a linear step still to go after t ns
  function automatic real linear_error(input real t, input real wn, input real zeta);
    real s1, s2, wd, r;
    if (t <= 0.0) return 1.0;
    if (zeta > 1.0001) begin
      r = $sqrt(zeta * zeta - 1.0);
      s1 = -wn * (zeta - r);
      s2 = -wn * (zeta + r);
      return (s2 * $exp(s1 * t) - s1 * $exp(s2 * t)) / (s2 - s1);
    end
    if (zeta < 0.9999) begin
      wd = wn * $sqrt(1.0 - zeta * zeta);
      return $exp(-zeta * wn * t) * ($cos(wd * t) + zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * t));
    end
    return (1.0 + wn * t) * $exp(-wn * t);
  endfunction

  // Output t ns into ph2 for a step from start to target. When ph2 closes, the
  // output is kicked the wrong way by kick times the step, because it follows
  // the virtual ground before the OTA responds. From there it slews until the
  // linear step that is left, slew / wu, would start no faster.
  function automatic real trajectory(input real start, input real target, input real t,
                                     input real kick, input real slew, input real wu,
                                     input real wn, input real zeta);
    real from, step, size, direction, t_slew;
    from = start - kick * (target - start);
    step = target - from;
    size = (step < 0.0) ? -step : step;
    direction = (step < 0.0) ? -1.0 : 1.0;
    t_slew = size / slew - 1.0 / wu;
    if (t_slew <= 0.0) return target - step * linear_error(t, wn, zeta);
    if (t < t_slew) return from + direction * slew * t;
    return target - direction * (slew / wu) * linear_error(t - t_slew, wn, zeta);
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // trigger output, with a pending reversal applied once its time has come
  task automatic advance(input real t);
    if (want != q && t_flip <= t) begin
      q = want;
      t_change = t_flip;
    end
  endtask

  task automatic reverse_at(input real t, input logic level);
    advance(t);
    want = level;
    if (want != q) t_flip = ((t > t_change + lock_ns) ? t : t_change + lock_ns) + delay_ns;
  endtask

  initial begin
    read_parameters();
    integrator(gain1_db, a1, alpha1, gamma1);
    integrator(gain2_db, a2 + b2, alpha2, gamma2);
    loop_poles(ugf1_mhz, pm1_deg, wu1, wn1, zeta1);
    loop_poles(ugf2_mhz, pm2_deg, wu2, wn2, zeta2);
    slew1 = slew1_v_us * 1.0e-3 / FULL_SCALE_V;
    slew2 = slew2_v_us * 1.0e-3 / FULL_SCALE_V;
    t_on = period_ns / 2.0 - 2.0 * gap_ns;
    data = 1'b1;
  end

  // phases start on a whole ph1, as in hackle_clkgen
  always @(posedge clk) running <= clk_en && bias_en;

  // end of ph1: the DFF takes the trigger, then ph2 integrates with that bit
  always @(negedge clk) begin
    real now, y, u, v1_target, v2_target, v1_end, v2_end, lo, hi, mid, x_mid;
    real offset_q;
    logic level_start, level_kick, level_end;
    integer k;
    now = $realtime;
    offset_q = offset_q_mv * 1.0e-3 / FULL_SCALE_V;
    if (!bias_en) begin
      data <= 1'b1;
      v1 = 0.0;
      v2 = 0.0;
    end else if (running) begin
      advance(now);
      data <= q;
      y = q ? 1.0 : -1.0;

      if (int_rst) begin
        v1_target = 0.0;
        v2_target = 0.0;
        v1 = 0.0;
        v2 = 0.0;
      end else begin
        u = vin_fs + offset1_mv * 1.0e-3 / FULL_SCALE_V + coupling_fs_v * vdda_ripple
            + noise_uv * 1.0e-6 / FULL_SCALE_V * gaussian();
        v1_target = alpha1 * v1 + gamma1 * a1 * (u - y);
        v2_target = alpha2 * v2 + gamma2 * (a2 * (v1 + offset2_mv * 1.0e-3 / FULL_SCALE_V) - b2 * y);
      end

      // ph2: where v2 crosses the trigger threshold
      // The trigger takes v2 from the bottom of its kick, because the kick is
      // over in a few ns, well inside the preamplifier's delay.
      v1_end = trajectory(v1, v1_target, t_on, kick1, slew1, wu1, wn1, zeta1);
      v2_end = trajectory(v2, v2_target, t_on, kick2, slew2, wu2, wn2, zeta2);
      level_start = (v2 + offset_q) > 0.0;
      level_kick = (trajectory(v2, v2_target, 0.0, kick2, slew2, wu2, wn2, zeta2) + offset_q) > 0.0;
      level_end = (v2_end + offset_q) > 0.0;
      if (level_end != level_start && level_kick == level_end) begin
        reverse_at(now + gap_ns, level_end);
      end else if (level_end != level_start) begin
        lo = 0.0;
        hi = t_on;
        for (k = 0; k < 24; k = k + 1) begin
          mid = 0.5 * (lo + hi);
          x_mid = trajectory(v2, v2_target, mid, kick2, slew2, wu2, wn2, zeta2) + offset_q;
          if ((x_mid > 0.0) == level_kick) lo = mid;
          else hi = mid;
        end
        reverse_at(now + gap_ns + hi, level_end);
      end else if (want != level_start) begin
        reverse_at(now + gap_ns, level_start);
      end
      v1 = v1_end;
      v2 = v2_end;
    end
  end

endmodule
