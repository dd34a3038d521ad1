// Real-number model of the corspin front end: bench plate, two channels (DDA and sampler)
// and the summer with the ADC's hold capacitor. Every block keeps its state as the value at
// its last event and settles exponentially between events, which the sequencer and the
// supply place. The noise of the whole front end is one figure per held sample, added as
// the ADC holds. Parameters come from plusargs, with the design's values as defaults.
`timescale 1ns / 1ps

package model_support;

  function automatic longint unsigned seeded(input longint unsigned seed, input int stream);
    longint unsigned z;
    z = seed + 64'h9E3779B97F4A7C15 * longint'(stream + 1);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == 0) ? 64'h2545F4914F6CDD1D : z;
  endfunction

  // xorshift64, one step
  function automatic longint unsigned advance(input longint unsigned x);
    x = x ^ (x << 13);
    x = x ^ (x >> 7);
    x = x ^ (x << 17);
    return x;
  endfunction

  // open interval (0, 1) from the top 53 bits
  function automatic real uniform(input longint unsigned x);
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller from state x and the one after it
  function automatic real normal(input longint unsigned x);
    return $sqrt(-2.0 * $ln(uniform(x))) * $cos(2.0 * 3.14159265358979 * uniform(advance(x)));
  endfunction

  // second of two first-order lags in cascade: the part of a step of the first that is
  // still on its way through the second after elapsed
  function automatic real cascade(input real elapsed, input real first, input real second);
    if ($abs(first - second) > 1e-3 * second)
      return first / (first - second) * ($exp(-elapsed / first) - $exp(-elapsed / second));
    return elapsed / second * $exp(-elapsed / second);
  endfunction

  // a plusarg name=value, or the design's value without one
  function automatic real setting(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

endpackage


// One channel: DDA in its divider loop, then the sampler's two Cs.
// Its outputs describe the bottom-plate voltage d(t) = final + (level - final) * exp(-(t - stamp) / tau)
// that a closed xfer switch hands to the summing node.
module dda_channel (
    input  real  vplate,       // voltage across the sense pair, V
    input  logic sense,        // sense TGs closed
    input  logic az,           // both DDA inputs on VCM
    input  logic azb,          // Cs bottom plates on VCM
    input  logic xfer,         // Cs bottom plates on the summing nodes
    input  real  vdd,
    output real  stamp,        // s
    output real  level,        // V
    output real  final_level   // V
);
  import model_support::*;

  real gain = setting("dda_gain", 10.0);
  real tau = setting("dda_tau", 15e-9);
  real offset = setting("dda_offset", 0.0);
  real supply_low = setting("dda_supply_100k", 0.0);
  real supply_high = setting("dda_supply_32m", 0.0);
  real supply_split = setting("supply_split", 1.8e6);
  real vdd_nominal = setting("vdd", 1.8);
  real cs = setting("cs", 1e-12);
  real azb_ohm = setting("azb_ohm", 22e3);

  real vin = 0.0;
  real vdd_slow;
  real vout = 0.0;
  real target = 0.0;
  real stored = 0.0;
  real last = 0.0;
  logic azb_was = 1'b0;

  initial begin
    vdd_slow = vdd_nominal;
    vout = gain * offset;
    target = vout;
    stored = vout;
  end

  always @(vplate or sense or az or azb or xfer or vdd) begin
    real now, elapsed, supply, ta;
    now = $realtime * 1e-9;
    elapsed = now - last;
    last = now;

    // Settle over the interval just ended. While azb is closed, Cs follows the DDA
    // through the azb path, so the auto-zero sample sees both lags in cascade.
    ta = azb_ohm * cs;
    if (azb_was)
      stored = target + (stored - target) * $exp(-elapsed / ta) + (vout - target) * cascade(elapsed, tau, ta);
    vout = target + (vout - target) * $exp(-elapsed / tau);
    vdd_slow = vdd + (vdd_slow - vdd) * $exp(-elapsed * 2.0 * 3.14159265358979 * supply_split);

    // inputs on the plate, on VCM, or left floating with their last value
    if (sense) vin = vplate;
    else if (az) vin = 0.0;

    supply = supply_low * (vdd_slow - vdd_nominal) + supply_high * (vdd - vdd_slow);
    target = gain * (vin + offset + supply);

    azb_was = azb;
    stamp = now;
    level = vout - stored;
    final_level = target - stored;
  end

endmodule


// Summer: both channels' charge into Cf, its own offset stored on Caz at the start of phi1
// and phi3, and the ADC's hold capacitor. The output y follows
// dy/dt = (x - y) / tau, with x = frozen + gain * sum of live d(t).
module summer (
    input  real  a_stamp,
    input  real  a_level,
    input  real  a_final,
    input  logic xfer_a,
    input  real  b_stamp,
    input  real  b_level,
    input  real  b_final,
    input  logic xfer_b,
    input  logic clr,
    input  logic store,
    input  logic track,
    output real  vout,
    output real  vadc
);
  import model_support::*;

  real gain = setting("summer_gain", 2.0);
  real tau = setting("summer_tau", 12e-9);
  real dda_tau = setting("dda_tau", 15e-9);
  // 36 uVrms at the input, the design's aim, times 40
  real held_noise = setting("held_noise", 1.44e-3);
  real noise_on = setting("noise", 1.0);
  longint unsigned state = seeded(longint'(setting("seed", 1.0)), 2);

  real y = 0.0;
  real frozen = 0.0;
  real last = 0.0;
  real a_was[3] = '{0.0, 0.0, 0.0};
  real b_was[3] = '{0.0, 0.0, 0.0};
  logic xfer_a_was = 1'b0;
  logic xfer_b_was = 1'b0;
  logic clr_was = 1'b0;
  logic store_was = 1'b0;
  logic track_was = 1'b0;

  initial begin
    vout = 0.0;
    vadc = 0.0;
  end

  // +noise=0 turns the noise off
  function automatic real gaussian();
    state = advance(advance(state));
    return noise_on * normal(state);
  endfunction

  // bottom-plate voltage of a channel at time t
  function automatic real delivered(input real t, input real stamp, input real level, input real final_level);
    return final_level + (level - final_level) * $exp(-(t - stamp) / dda_tau);
  endfunction

  always @(a_stamp or a_level or a_final or xfer_a or b_stamp or b_level or b_final or xfer_b
           or clr or store or track) begin
    real now, elapsed, settled, moving;
    now = $realtime * 1e-9;
    elapsed = now - last;

    // Settle over the interval just ended, with the switches and the channels' courses
    // as they were. A channel that has moved at this instant already shows its new
    // course, which holds only from now on.
    settled = 0.0;
    moving = 0.0;
    if (!clr_was && !store_was) begin
      settled = frozen;
      if (xfer_a_was) begin
        settled += gain * a_was[2];
        moving += gain * (delivered(last, a_was[0], a_was[1], a_was[2]) - a_was[2]);
      end
      if (xfer_b_was) begin
        settled += gain * b_was[2];
        moving += gain * (delivered(last, b_was[0], b_was[1], b_was[2]) - b_was[2]);
      end
    end
    y = settled + (y - settled) * $exp(-elapsed / tau) + moving * cascade(elapsed, dda_tau, tau);
    last = now;

    if (clr && !clr_was) frozen = 0.0;

    // a channel's charge freezes as its xfer switch opens
    if (xfer_a_was && !xfer_a) frozen += gain * delivered(now, a_stamp, a_level, a_final);
    if (xfer_b_was && !xfer_b) frozen += gain * delivered(now, b_stamp, b_level, b_final);

    vout = y;

    // the noise of every block, as one figure per held sample
    if (track) vadc = y;
    else if (track_was) vadc = y + held_noise * gaussian();

    a_was = '{a_stamp, a_level, a_final};
    b_was = '{b_stamp, b_level, b_final};
    xfer_a_was = xfer_a;
    xfer_b_was = xfer_b;
    clr_was = clr;
    store_was = store;
    track_was = track;
  end

endmodule


module frontend_model (
    input  real        vh,
    input  real        vdd,
    input  logic [3:0] b,
    input  logic [3:0] s,
    input  logic       az_a,
    input  logic       az_b,
    input  logic       azb_a,
    input  logic       azb_b,
    input  logic       xfer_a,
    input  logic       xfer_b,
    input  logic       clr,
    input  logic       store,
    input  logic       track,
    output real        vout,
    output real        vadc
);

  import model_support::setting;

  real plate_offset = setting("plate_offset", 5e-3);

  // Bench plate: the Hall voltage turns with the bias, so the sense pair always sees +VH,
  // while the offset is -o in phi1 and phi3 and +o in phi2 and phi4.
  real vplate;
  assign vplate = (b == 4'b0000) ? 0.0
                : (s[0] || s[2]) ? vh - plate_offset
                : (s[1] || s[3]) ? vh + plate_offset
                : vh;

  real a_stamp, a_level, a_final;
  real b_stamp, b_level, b_final;

  dda_channel channel_a (
      .vplate(vplate), .sense(s[0] || s[2]), .az(az_a), .azb(azb_a), .xfer(xfer_a), .vdd(vdd),
      .stamp(a_stamp), .level(a_level), .final_level(a_final));

  dda_channel channel_b (
      .vplate(vplate), .sense(s[1] || s[3]), .az(az_b), .azb(azb_b), .xfer(xfer_b), .vdd(vdd),
      .stamp(b_stamp), .level(b_level), .final_level(b_final));

  summer summing_stage (
      .a_stamp(a_stamp), .a_level(a_level), .a_final(a_final), .xfer_a(xfer_a),
      .b_stamp(b_stamp), .b_level(b_level), .b_final(b_final), .xfer_b(xfer_b),
      .clr(clr), .store(store), .track(track), .vout(vout), .vadc(vadc));

endmodule
