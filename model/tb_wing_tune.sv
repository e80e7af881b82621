// tb_wing_tune.sv -- testbench of the real-number model (model/wing_tune.sv), run by the model's
// command bench through meas/model_sim.tcl (Icarus: iverilog -g2012, vvp).
//
// The parameter file is the model's: parameter PARFILE, set with iverilog -P tb_wing_tune.PARFILE=...
// Runs, in this order:
//   start-up  en low, band 0, vtune 1.4 V; en rises 1 ns in; the run goes on to td + 16 tau after en
//             rose (exp(-16) = 1e-7 of the amplitude left to build). The envelope of outp - outn is the
//             peak of |outp - outn| in each half period, refined by a parabola through the largest
//             sample and its two neighbours (the model samples the sine 32 times a period); its final
//             value is the mean of the last 8 peaks; t90 is the time from en rising until the envelope
//             first reaches 90 % of that, interpolated linearly between successive peaks.
//   sweep     en stays high: band 0 then band 1, vtune = 0.4 + k * 0.1 V (k = 0..10), each point held
//             2 ns and then read from the model's freq_hz and amp_v.
//   en low    freq_hz, amp_v and outp - outn must be 0 at once.
// Prints, one line each (%.9e for reals):
//   point BAND VTUNE FREQ_HZ AMP_V      (22 lines)
//   startup td TD tau TAU               the start-up parameters as the model read them
//   t90 T90_S
//   done
// Any problem stops the run with $fatal (vvp then exits 1).

`timescale 1ps / 1fs

module tb_wing_tune #(
    parameter PARFILE = ""     // untyped, as the model's PARFILE (see there)
);

    logic en, band;
    real  vtune;
    real  outp, outn, freq_hz, amp_v;

    wing_tune #(.PARFILE(PARFILE)) dut (
        .en(en), .band(band), .vtune(vtune),
        .outp(outp), .outn(outn), .freq_hz(freq_hz), .amp_v(amp_v)
    );

    localparam real SETTLE_TAUS = 16.0;    // run length after td, in time constants
    localparam real MAX_RUN_S = 100.0e-6;  // 25 times the specification's 4 us start-up: longer is a
                                           // broken parameter file (and minutes of simulation)
    localparam real T_EN_PS = 1000.0;      // en rises 1 ns into the run
    localparam real HOLD_PS = 2000.0;      // each sweep point is held 2 ns before it is read

    real pk_t [$];          // time (s) of each envelope peak
    real pk_v [$];          // its value (V)
    real t90_s;             // the start-up's t90 (s), from en rising

    // The start-up run: envelope peaks of outp - outn from en rising to td + 16 tau later, then t90.
    task automatic startup();
        real settle_s, t_en_s, t_end_s, t, t_prev, vd, y0, y1, y2, den, off, fin, lvl, t90;
        int n;
        band = 1'b0;
        vtune = 1.4;
        #(T_EN_PS);
        settle_s = dut.td_s + SETTLE_TAUS * dut.tau_s;
        if (settle_s > MAX_RUN_S)
            $fatal(1, "tb_wing_tune: td + 16 tau = %g s, over the bench's %g s", settle_s, MAX_RUN_S);
        en = 1'b1;
        t_en_s = $realtime * 1.0e-12;
        t_end_s = t_en_s + settle_s;
        // y0, y1, y2: the last three samples of |outp - outn| (the model sets outp and outn together)
        y0 = 0.0;
        y1 = 0.0;
        t_prev = t_en_s;
        forever begin
            @(outp);
            t = $realtime * 1.0e-12;
            vd = outp - outn;
            y2 = vd < 0.0 ? -vd : vd;
            if (y1 > y0 && y1 >= y2) begin
                // a peak at the previous sample: the vertex of the parabola through the three
                den = y0 - 2.0 * y1 + y2;
                off = den < 0.0 ? 0.5 * (y0 - y2) / den : 0.0;
                pk_v.push_back(y1 - 0.25 * (y0 - y2) * off);
                pk_t.push_back(t_prev + off * (t - t_prev));
            end
            y0 = y1;
            y1 = y2;
            t_prev = t;
            if (t >= t_end_s) break;
        end
        n = pk_v.size();
        if (n < 16) $fatal(1, "tb_wing_tune: start-up: only %0d envelope peaks", n);
        fin = 0.0;
        for (int i = n - 8; i < n; i++) fin += pk_v[i];
        fin = fin / 8.0;
        if (!(fin > 0.0)) $fatal(1, "tb_wing_tune: start-up: final envelope %g V", fin);
        lvl = 0.9 * fin;
        t90 = -1.0;
        for (int i = 0; i < n; i++) begin
            if (pk_v[i] >= lvl) begin
                if (i == 0)
                    t90 = pk_t[0];
                else
                    t90 = pk_t[i-1] + (lvl - pk_v[i-1]) / (pk_v[i] - pk_v[i-1]) * (pk_t[i] - pk_t[i-1]);
                break;
            end
        end
        if (t90 < 0.0) $fatal(1, "tb_wing_tune: start-up: the envelope never reached 90 %% of %g V", fin);
        t90_s = t90 - t_en_s;
    endtask

    // The sweep, en high and the amplitude settled: 22 points.
    task automatic sweep();
        for (int b = 0; b <= 1; b++) begin
            for (int k = 0; k <= 10; k++) begin
                band = b[0];
                vtune = 0.4 + k * 0.1;
                #(HOLD_PS);
                if (!(freq_hz > 0.0) || !(amp_v >= 0.0))
                    $fatal(1, "tb_wing_tune: band %0d, vtune %g V: frequency %g Hz, amplitude %g V", b,
                           vtune, freq_hz, amp_v);
                $display("point %0d %.9e %.9e %.9e", b, vtune, freq_hz, amp_v);
            end
        end
    endtask

    initial begin
        en = 1'b0;
        band = 1'b0;
        vtune = 0.9;
        startup();
        sweep();
        en = 1'b0;
        #1;
        if (freq_hz != 0.0 || amp_v != 0.0 || outp != outn)
            $fatal(1, "tb_wing_tune: en low, yet frequency %g Hz, amplitude %g V, outp - outn %g V",
                   freq_hz, amp_v, outp - outn);
        $display("startup td %.9e tau %.9e", dut.td_s, dut.tau_s);
        $display("t90 %.9e", t90_s);
        $display("done");
        $finish;
    end

endmodule
