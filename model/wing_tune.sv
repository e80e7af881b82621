// wing_tune.sv -- real-number model of wing-tune, the dual-band 1.8 GHz differential Colpitts LC VCO.
//
// Ports are the top cell's (vdd, vss and iref are left out: the model has no supply or bias current),
// plus two outputs for a testbench:
//   en      1 runs the oscillator                 band    1 is the upper band (band capacitor off)
//   vtune   tuning voltage (V), 0.4 to 1.4 V       outp, outn  the follower outputs (V)
//   freq_hz the oscillation frequency (Hz)         amp_v   the peak differential amplitude (V)
//
// Equations (SI units):
//   C(vtune, band) = c0 + cb (1 - band) + sum_{i=1..3} dc_i (1 + tanh((vtune - v_i) / w_i)) / 2
//   f              = 1 / (2 pi sqrt(l C))
//   A(band, vtune) = a0_bB + a1_bB (vtune - 0.9) + a2_bB (vtune - 0.9)^2      (B = band)
//   envelope       = 0 before t_en + td, then A (1 - exp(-(t - t_en - td) / tau))
//   outp = vcm + envelope/2 sin(phi),  outn = vcm - envelope/2 sin(phi),  dphi/dt = 2 pi f
// With w_i > 0 and dc_i >= 0 each varactor step adds capacitance as vtune rises, so f falls: Kvco is
// negative, as in the circuit. cb >= 0 keeps band 1 the upper band.
//
// Parameters (one "name value" a line in the parameter file, SI units):
//   l_h                 tank inductance (the 2.1 nH inductor), > 0
//   c0_f                tank capacitance with band 1 at the bottom of every varactor step, > 0
//   cb_f                the band capacitor, added in band 0, >= 0
//   dcI_f, vI_v, wI_v   varactor step I (I = 1..3): its size (>= 0), centre and width (> 0)
//   aK_bB_v             amplitude polynomial coefficient K (0, 1, 2) of band B, about vtune = 0.9 V
//   vcm_v               output common mode (the followers' sources)
//   td_s, tau_s         start-up: delay from en rising (>= 0) and build-up time constant (> 0)
// Every value comes from a parameter file; none is written here. The model's command bench
// (meas/model.tcl) fits them per corner from block runs of the transistors (the core's large-signal
// effective capacitance, amplitudes, the start-up) and writes SIGNOFF_DIR/model.par, that is
// build/signoff/wing_tune/spec/model/CORNER/model.par; a file for tests may be written by the
// tests. The file is read at time 0: a missing file, a missing, repeated or unknown name, a line
// that is not "name number", a value that is not finite or out of its range above stops the
// simulation with $fatal (vvp then exits 1).
//
// Behaviour chosen for the model:
//   - en low (or en rising, before td): outp = outn = vcm, amp_v = 0; freq_hz = 0 while en is low.
//     en low stops the output at once. The divider that follows is AC-coupled: only outp - outn counts.
//   - The phase starts at 0 when en rises and is integrated exactly between events: at every time step
//     and at every change of en, band or vtune, phi grows by 2 pi f (t - t_last) with the frequency
//     that held since t_last, so the output is phase-continuous when vtune or band changes.
//   - Time step: 1/32 of the current period (about 17 ps at 1.8 GHz) while en is high; the outputs
//     hold between steps (32 samples a period, the sampled peak within 0.5 % of the amplitude).
//   - en unknown after time 0, band unknown while en is high, or A < 0 at the point in use: $fatal.

`timescale 1ps / 1fs

module wing_tune #(
    // Path of the parameter file, a string; a testbench overrides it. Declared without the type
    // `string`: Icarus 13 cannot bind a string-typed parameter that an instance sets from a parameter
    // of its own ("Unable to bind variable"), while an untyped one takes the string as it is.
    parameter PARFILE = ""
) (
    input  logic en,
    input  logic band,
    input  real  vtune,
    output real  outp,
    output real  outn,
    output real  freq_hz,
    output real  amp_v
);

    localparam real PI = 3.14159265358979323846;
    localparam real VMID_V = 0.9;      // the amplitude polynomial's expansion point (the file's format)
    localparam real STEPS = 32.0;      // time steps a period
    localparam int  NPAR = 21;         // names in the parameter file

    // The parameters, as read from PARFILE.
    real l_h, c0_f, cb_f;
    real dc_f [1:3];
    real v_v  [1:3];
    real w_v  [1:3];
    real a0_v [0:1];
    real a1_v [0:1];
    real a2_v [0:1];
    real vcm_v, td_s, tau_s;

    // State.
    bit  on = 1'b0;       // en seen high
    bit  tick = 1'b0;     // toggled once a time step
    real t_en;            // time en rose (s)
    real t_last;          // time of the last update (s)
    real phi;             // phase (rad), in [0, 2 pi)
    real f_now;           // frequency in force since t_last (Hz)
    real a_now;           // A(band, vtune) in force (V)
    real step_ps;         // the time step (ps)
    logic band_at;        // band and vtune that f_now and a_now were computed for
    real vtune_at;

    function automatic string par_name(input int k);
        case (k)
            0: return "l_h";      1: return "c0_f";     2: return "cb_f";
            3: return "dc1_f";    4: return "v1_v";     5: return "w1_v";
            6: return "dc2_f";    7: return "v2_v";     8: return "w2_v";
            9: return "dc3_f";   10: return "v3_v";    11: return "w3_v";
           12: return "a0_b0_v"; 13: return "a1_b0_v"; 14: return "a2_b0_v";
           15: return "a0_b1_v"; 16: return "a1_b1_v"; 17: return "a2_b1_v";
           18: return "vcm_v";   19: return "td_s";    20: return "tau_s";
           default: return "";
        endcase
    endfunction

    // Reads PARFILE; every name exactly once, each value a finite number in its range.
    task automatic read_params();
        int fd, n, k, lineno;
        string line, name, extra;
        real value;
        real val [0:NPAR-1];
        bit  seen [0:NPAR-1];
        string parfile;
        parfile = PARFILE;
        for (k = 0; k < NPAR; k++) seen[k] = 1'b0;
        if (parfile == "") $fatal(1, "wing_tune: no parameter file (parameter PARFILE)");
        fd = $fopen(parfile, "r");
        if (fd == 0) $fatal(1, "wing_tune: %s: cannot open the parameter file", parfile);
        lineno = 0;
        while ($fgets(line, fd) != 0) begin
            lineno++;
            name = "";
            extra = "";
            n = $sscanf(line, "%s %f %s", name, value, extra);
            if (n <= 0 || name.substr(0, 0) == "#") continue;   // blank or comment line
            if (n != 2) begin
                while (line.len() > 0 && (line[line.len() - 1] == 8'h0a || line[line.len() - 1] == 8'h0d))
                    line = line.substr(0, line.len() - 2);   // the line's end, for the message
                if (extra == "")
                    $fatal(1, "wing_tune: %s:%0d: %s has no number: '%s'", parfile, lineno, name, line);
                else
                    $fatal(1, "wing_tune: %s:%0d: more than \"name number\": '%s'", parfile, lineno, line);
            end
            if (value != value || value > 1.0e308 || value < -1.0e308)
                $fatal(1, "wing_tune: %s:%0d: %s is not finite", parfile, lineno, name);
            k = -1;
            for (int j = 0; j < NPAR; j++) if (name == par_name(j)) k = j;
            if (k < 0) $fatal(1, "wing_tune: %s:%0d: unknown name %s", parfile, lineno, name);
            if (seen[k]) $fatal(1, "wing_tune: %s:%0d: %s given twice", parfile, lineno, name);
            seen[k] = 1'b1;
            val[k] = value;
        end
        $fclose(fd);
        for (k = 0; k < NPAR; k++)
            if (!seen[k]) $fatal(1, "wing_tune: %s: %s is missing", parfile, par_name(k));
        l_h = val[0];  c0_f = val[1];  cb_f = val[2];
        for (k = 1; k <= 3; k++) begin
            dc_f[k] = val[3*k];  v_v[k] = val[3*k+1];  w_v[k] = val[3*k+2];
        end
        for (k = 0; k <= 1; k++) begin
            a0_v[k] = val[12+3*k];  a1_v[k] = val[13+3*k];  a2_v[k] = val[14+3*k];
        end
        vcm_v = val[18];  td_s = val[19];  tau_s = val[20];
        if (!(l_h > 0.0))  $fatal(1, "wing_tune: %s: l_h = %g, must be > 0", parfile, l_h);
        if (!(c0_f > 0.0)) $fatal(1, "wing_tune: %s: c0_f = %g, must be > 0", parfile, c0_f);
        if (cb_f < 0.0)    $fatal(1, "wing_tune: %s: cb_f = %g, must be >= 0", parfile, cb_f);
        for (k = 1; k <= 3; k++) begin
            if (dc_f[k] < 0.0) $fatal(1, "wing_tune: %s: dc%0d_f = %g, must be >= 0", parfile, k, dc_f[k]);
            if (!(w_v[k] > 0.0)) $fatal(1, "wing_tune: %s: w%0d_v = %g, must be > 0", parfile, k, w_v[k]);
        end
        if (td_s < 0.0)     $fatal(1, "wing_tune: %s: td_s = %g, must be >= 0", parfile, td_s);
        if (!(tau_s > 0.0)) $fatal(1, "wing_tune: %s: tau_s = %g, must be > 0", parfile, tau_s);
    endtask

    function real cap_f(input logic b, input real vt);
        real c;
        c = c0_f + (b ? 0.0 : cb_f);
        for (int i = 1; i <= 3; i++) c += dc_f[i] * (1.0 + $tanh((vt - v_v[i]) / w_v[i])) / 2.0;
        return c;
    endfunction

    function real freq_of(input logic b, input real vt);
        return 1.0 / (2.0 * PI * $sqrt(l_h * cap_f(b, vt)));
    endfunction

    function real amp_of(input logic b, input real vt);
        real dv;
        dv = vt - VMID_V;
        return b ? a0_v[1] + a1_v[1] * dv + a2_v[1] * dv * dv
                 : a0_v[0] + a1_v[0] * dv + a2_v[0] * dv * dv;
    endfunction

    // Brings the state to now: phase over [t_last, now] at the frequency in force, then en, band and
    // vtune as they are now (f and A are computed again only when band or vtune moved, or en rose).
    task update();
        real now_s, env, x;
        now_s = $realtime * 1.0e-12;
        if (on) begin
            phi = phi + 2.0 * PI * f_now * (now_s - t_last);
            if (phi >= 2.0 * PI) phi = phi - 2.0 * PI * $floor(phi / (2.0 * PI));
        end
        t_last = now_s;
        if ($isunknown(en) && $realtime > 0.0) $fatal(1, "wing_tune: en unknown at %0t", $realtime);
        if (en === 1'b1 && !on) begin
            on = 1'b1;
            t_en = now_s;
            phi = 0.0;
            band_at = 1'bx;
        end else if (en !== 1'b1) begin
            on = 1'b0;
        end
        if (on) begin
            if ($isunknown(band)) $fatal(1, "wing_tune: band unknown while enabled at %0t", $realtime);
            if (vtune != vtune) $fatal(1, "wing_tune: vtune is not a number at %0t", $realtime);
            if (band !== band_at || vtune != vtune_at) begin
                band_at = band;
                vtune_at = vtune;
                f_now = freq_of(band, vtune);
                step_ps = 1.0e12 / (STEPS * f_now);
                a_now = amp_of(band, vtune);
                if (a_now < 0.0)
                    $fatal(1, "wing_tune: amplitude %g V < 0 at band %0d, vtune %g V", a_now, band, vtune);
            end
            x = now_s - t_en - td_s;
            env = x > 0.0 ? a_now * (1.0 - $exp(-x / tau_s)) : 0.0;
            freq_hz = f_now;
        end else begin
            f_now = 0.0;
            env = 0.0;
            freq_hz = 0.0;
        end
        amp_v = env;
        outp = vcm_v + env / 2.0 * $sin(phi);
        outn = vcm_v - env / 2.0 * $sin(phi);
    endtask

    initial begin
        read_params();
        update();
        forever begin
            @(tick or en or band or vtune);
            update();
        end
    end

    // The time step, while the oscillator runs (on is set by update(), which sets step_ps with it).
    initial begin
        forever begin
            if (!on) wait (on);
            // step_ps = 1e12 / (32 f) is finite and > 0 whenever on is set (l_h, c0_f > 0, dc_f, cb_f
            // >= 0 are checked at time 0), so this delay is never zero; Verilator cannot know it.
            /* verilator lint_off ZERODLY */
            #(step_ps) tick = !tick;
            /* verilator lint_on ZERODLY */
        end
    end

endmodule
