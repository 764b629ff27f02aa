// Channel testbench

`timescale 1ns / 1ps

module tb_channel;

    localparam int PERIOD = 1000;
    localparam real STEP = 10.0;
    localparam real SLOW_STEP = 250.0;
    localparam int LIMIT = 5250;
    localparam int HOLDOFF = 1024;
    localparam int CREDIT_CLOCKS = 256;
    localparam int ARM_CLOCKS = 16;
    localparam real CHARGE_UNIT = 1.0e-12;
    localparam real GAIN_TOLERANCE = 0.02;
    localparam real R_LOAD = 10.0e3;
    localparam real C_FAST = 10.0e-9;
    localparam real C_SLOW = 100.0e-9;
    localparam int SLOW_RUNS = 7;
    localparam real R_FAST_LOAD = 1.0e3;
    localparam int SLOW_CLOCKS = 24000;
    localparam int SLOW_REPORT_CLOCKS = 4000;

    // Watchdog model: the shortest trip over the corners scaled to this bench's clock for the
    // pulses, and the longest for the cut phases, with the time the channel takes to stop the
    // current after a trip
    localparam real TRIP_LEGAL_NS = 1030.0;
    localparam real TRIP_MAX_NS = 1900.0;
    localparam real CUT_ALLOWANCE_NS = 300.0;

    // Bridge patterns {hs1, hs2, ls1, ls2} that connect the sink
    localparam logic [3:0] CATHODIC = 4'b0110;
    localparam logic [3:0] ANODIC = 4'b1001;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       anodic_first = 1'b0;
    logic [3:0] ncode = 4'd1;
    logic [2:0] mcode = 3'd1;
    logic [7:0] t_cath = 8'd1;
    logic [7:0] t_ip = 8'd1;
    logic [7:0] t_anod = 8'd1;
    logic [7:0] t_dis = 8'd1;

    logic       busy, refused, en, phase;
    logic [2:0] msw;
    logic [3:0] nsw;
    logic       hs1, hs2, ls1, ls2, sd, dump;
    logic       tick, fault;

    // The main sequencer's clock can be held at a level while the slow runs go on
    logic       dut_clk;
    bit         dut_clock_held = 1'b0;
    logic       dut_held_level = 1'b0;
    assign dut_clk = dut_clock_held ? dut_held_level : clk;

    real        vdd = 3.3;
    real        iref = 1.0e-6;
    logic [4:0] trim = 5'd16;
    real        i_stim, i_sink, v_sink, v_dl;

    sequencer dut (
        .clk(dut_clk), .rst_n(rst_n), .start(start), .anodic_first(anodic_first),
        .ncode(ncode), .mcode(mcode),
        .t_cath(t_cath), .t_ip(t_ip), .t_anod(t_anod), .t_dis(t_dis), .fault(fault),
        .busy(busy), .refused(refused), .en(en), .phase(phase), .msw(msw), .nsw(nsw),
        .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .sd(sd), .dump(dump), .tick(tick)
    );

    tb_watchdog #(.TRIP_NS(TRIP_LEGAL_NS)) watchdog (
        .tick(tick), .busy(busy), .rst_n(rst_n), .fault(fault)
    );

    junstim_model #(.STEP_NS(STEP), .R_LOAD(R_LOAD), .C_DL(C_FAST)) channel (
        .vdd(vdd), .iref(iref), .trim(trim),
        .en(en), .phase(phase), .msw(msw), .nsw(nsw),
        .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .sd(sd), .dump(dump),
        .i_stim(i_stim), .i_sink(i_sink), .v_sink(v_sink), .v_dl(v_dl)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int reset_unknown = 0;
    bit reset_applied = 1'b0;

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real larger(real first, real second);
        return first > second ? first : second;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("  FAIL %s", message);
    endtask

    // Integrate the electrode current while the bridge connects the sink
    real  charge_cathodic = 0.0;
    real  charge_anodic = 0.0;
    real  dl_peak = 0.0;
    real  onset = 0.0;
    int   first_polarity = 0;
    bit   phase_seen = 1'b0;
    bit   sampling = 1'b1;
    logic [3:0] bridge_seen = 4'b1100;

    // The model reads its inputs before the updates of the same instant land, so each
    // step is classed by the bridge sampled half a step before it was computed.
    initial begin
        #(STEP / 2);
        while (sampling) begin
            if (bridge_seen == CATHODIC) charge_cathodic += i_stim * STEP * 1.0e-9;
            if (bridge_seen == ANODIC) charge_anodic += i_stim * STEP * 1.0e-9;
            if (first_polarity == 0 && (i_stim > onset || i_stim < -onset)
                && (bridge_seen == CATHODIC || bridge_seen == ANODIC))
                first_polarity = i_stim < 0.0 ? -1 : 1;
            if (phase !== 1'b0) phase_seen = 1'b1;
            if (v_dl > dl_peak || -v_dl > dl_peak) dl_peak = v_dl > 0.0 ? v_dl : -v_dl;
            bridge_seen = {hs1, hs2, ls1, ls2};
            #(STEP);
        end
    end

    task automatic clear_integrals();
        charge_cathodic = 0.0;
        charge_anodic = 0.0;
        dl_peak = 0.0;
        first_polarity = 0;
        phase_seen = 1'b0;
    endtask

    // Unknown-output watch and stimulus helpers
    `include "tb_stimulus.svh"

    // Arm the check once the flops have taken the reset
    always @(negedge rst_n) begin
        #1;
        reset_applied = 1'b1;
    end


    task automatic wait_idle();
        int count;
        count = 0;
        while (busy !== 1'b0 && count < 4000) begin
            @(posedge clk);
            #(PERIOD / 10);
            count++;
        end
        if (busy !== 1'b0) fail("pulse did not end within 4000 clocks");
    endtask

    // The leading edge loses up to I * tau_on and the tail until the low side opens adds
    // up to I * tau_off, so a phase is off by at most I * max(tau) plus one model step
    function automatic real edge_allowance(int m, int n);
        return m * n * (larger(channel.tau_on, channel.tau_off) + STEP * 1.0e-9) / 1.0e-6;
    endfunction

    // Run one pulse, holding start until the running charge lets it in, and check its
    // phase charges against m * n * t units
    task automatic pulse(string label, bit anodic, int m, int n, int width_cath, int width_ip,
                         int width_anod, int width_dis);
        int  refusals, count, failures_before;
        real ideal_cath, ideal_anod, ideal_net;
        real measured_cath, measured_anod, measured_net;
        real tolerance_cath, tolerance_anod, tolerance_net;

        failures_before = failures;
        $display("  %s (m %0d n %0d, t %0d/%0d/%0d/%0d)", label, m, n, width_cath, width_ip,
                 width_anod, width_dis);

        // Hold start until accepted
        settle();
        set_pulse(anodic, m, n, width_cath, width_ip, width_anod, width_dis);
        clear_integrals();
        onset = 0.5 * m * n * iref;
        start = 1'b1;
        refusals = 0;
        count = 0;
        while (busy !== 1'b1 && count < 4000) begin
            @(posedge clk);
            #(PERIOD / 10);
            if (refused) refusals++;
            count++;
        end
        settle();
        start = 1'b0;
        if (busy !== 1'b1) begin
            fail("start not accepted within 4000 clocks");
            return;
        end
        if (refusals > 0)
            $display("    refused for %0d clocks while the running charge decayed", refusals);

        // Let the pulse and its tail end
        wait_idle();
        clocks(2);

        // Compare each phase and the net charge
        ideal_cath = -real'(m * n * width_cath);
        ideal_anod = real'(m * n * width_anod);
        ideal_net = ideal_cath + ideal_anod;
        measured_cath = charge_cathodic / CHARGE_UNIT;
        measured_anod = charge_anodic / CHARGE_UNIT;
        measured_net = measured_cath + measured_anod;
        tolerance_cath = GAIN_TOLERANCE * magnitude(ideal_cath) + edge_allowance(m, n);
        tolerance_anod = GAIN_TOLERANCE * magnitude(ideal_anod) + edge_allowance(m, n);

        // Both phases share one programmed current, so the net charge sees the gain on the
        // net, the output resistance across the double-layer swing and one edge allowance:
        // with an interphase of one clock the first tail runs on into the second bridge.
        tolerance_net = GAIN_TOLERANCE * magnitude(ideal_net)
            + 2.0 * magnitude(channel.lambda) * dl_peak
                * larger(magnitude(ideal_cath), ideal_anod)
            + edge_allowance(m, n);

        $display("    cathodic %9.2f (ideal %6.0f, tolerance %6.2f), anodic %8.2f (ideal %5.0f, %s",
                 measured_cath, ideal_cath, tolerance_cath, measured_anod, ideal_anod,
                 $sformatf("tolerance %6.2f)", tolerance_anod));
        if (magnitude(measured_cath - ideal_cath) > tolerance_cath)
            fail($sformatf("cathodic phase charge %.2f units", measured_cath));
        if (magnitude(measured_anod - ideal_anod) > tolerance_anod)
            fail($sformatf("anodic phase charge %.2f units", measured_anod));
        if (magnitude(measured_net - ideal_net) > tolerance_net)
            fail($sformatf("net charge %.2f units", measured_net));
        if (first_polarity != (anodic ? 1 : -1))
            fail(anodic ? "first phase was not anodic" : "first phase was not cathodic");
        $display("    net %.2f (ideal %0.0f, tolerance %.2f), peak |v_dl| %.3f V   %s",
                 measured_net, ideal_net, tolerance_net, dl_peak,
                 failures == failures_before ? "ok" : "FAILED");
    endtask

    // Raise start for one clock and require a refusal that delivers no charge
    task automatic refused_start(string label, bit anodic, int m, int n, int width_cath,
                                 int width_ip, int width_anod, int width_dis);
        bit  was_refused, was_busy;
        real delivered;
        int  failures_before;

        failures_before = failures;

        // Offer the start on one edge
        settle();
        set_pulse(anodic, m, n, width_cath, width_ip, width_anod, width_dis);
        clear_integrals();
        start = 1'b1;
        @(posedge clk);
        #(PERIOD / 10);
        was_refused = refused === 1'b1;
        was_busy = busy === 1'b1;
        settle();
        start = 1'b0;

        // Watch long enough for an accepted pulse to reach its first phase
        repeat (ARM_CLOCKS + 64) begin
            @(posedge clk);
            #(PERIOD / 10);
            if (busy !== 1'b0) was_busy = 1'b1;
        end
        delivered = (magnitude(charge_cathodic) + magnitude(charge_anodic)) / CHARGE_UNIT;

        if (!was_refused) fail("refused not raised");
        if (was_busy) fail("start accepted");
        if (phase_seen || delivered != 0.0)
            fail($sformatf("%.3f units delivered", delivered));
        $display("  %-52s %s", label,
                 failures == failures_before ? "refused, no charge" : "FAILED");
        wait_idle();
    endtask

    // Slow double-layer runs: one sequencer per pattern with start held high, driving a
    // 100 nF electrode and a 10 nF one at 10 kOhm and at 1 kOhm. A pattern may change half way
    // through the run. These models step at 250 ns to keep the runtime down.
    // Clock edges stay on the step grid, but the coarse tail reads the worst 100 nF peak
    // about 2 % below a 10 ns run.
    logic       slow_rst_n = 1'b1;
    logic       slow_start = 1'b0;
    bit         slow_measuring = 1'b0;
    bit         slow_done = 1'b0;
    int         slow_clock = 0;
    int         slow_published = 0;
    string      slow_label [SLOW_RUNS];
    logic       slow_anodic [SLOW_RUNS];
    logic [7:0] slow_t_cath [SLOW_RUNS];
    logic [7:0] slow_t_ip [SLOW_RUNS];
    logic [7:0] slow_t_anod [SLOW_RUNS];
    logic [7:0] slow_t_dis [SLOW_RUNS];
    bit         slow_reverse [SLOW_RUNS];
    logic       slow_next_anodic [SLOW_RUNS];
    logic [7:0] slow_next_t_cath [SLOW_RUNS];
    logic [7:0] slow_next_t_ip [SLOW_RUNS];
    logic [7:0] slow_next_t_anod [SLOW_RUNS];
    logic [7:0] slow_next_t_dis [SLOW_RUNS];
    bit         slow_second_half = 1'b0;
    real        slow_peak_1k [SLOW_RUNS];
    real        slow_net [SLOW_RUNS];
    real        slow_net_fast [SLOW_RUNS];
    real        slow_peak [SLOW_RUNS];
    real        slow_peak_fast [SLOW_RUNS];

    for (genvar run = 0; run < SLOW_RUNS; run++) begin : slow
        logic       busy, refused, en, phase;
        logic [2:0] msw;
        logic [3:0] nsw;
        logic       hs1, hs2, ls1, ls2, sd, dump;
        logic       tick, fault;
        real        i_stim, i_sink, v_sink, v_dl;
        real        i_stim_fast, i_sink_fast, v_sink_fast, v_dl_fast;
        real        i_stim_1k, i_sink_1k, v_sink_1k, v_dl_1k;
        real        peak_1k = 0.0;
        logic       next;
        real        net = 0.0;
        real        net_fast = 0.0;
        real        peak = 0.0;
        real        peak_fast = 0.0;
        logic [3:0] bridge_seen = 4'b1100;

        assign next = slow_second_half && slow_reverse[run];

        sequencer dut (
            .clk(clk), .rst_n(slow_rst_n), .start(slow_start),
            .anodic_first(next ? slow_next_anodic[run] : slow_anodic[run]),
            .ncode(4'd15), .mcode(3'd7),
            .t_cath(next ? slow_next_t_cath[run] : slow_t_cath[run]),
            .t_ip(next ? slow_next_t_ip[run] : slow_t_ip[run]),
            .t_anod(next ? slow_next_t_anod[run] : slow_t_anod[run]),
            .t_dis(next ? slow_next_t_dis[run] : slow_t_dis[run]), .fault(fault),
            .busy(busy), .refused(refused), .en(en), .phase(phase), .msw(msw), .nsw(nsw),
            .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .sd(sd), .dump(dump), .tick(tick)
        );

        tb_watchdog #(.TRIP_NS(TRIP_LEGAL_NS)) watchdog (
            .tick(tick), .busy(busy), .rst_n(slow_rst_n), .fault(fault)
        );

        always @(posedge fault) begin
            failures++;
            $display("  FAIL slow run %0d: watchdog tripped at %0t", run, $time);
        end

        junstim_model #(.STEP_NS(SLOW_STEP), .R_LOAD(R_LOAD), .C_DL(C_SLOW)) electrode (
            .vdd(vdd), .iref(iref), .trim(trim),
            .en(en), .phase(phase), .msw(msw), .nsw(nsw),
            .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .sd(sd), .dump(dump),
            .i_stim(i_stim), .i_sink(i_sink), .v_sink(v_sink), .v_dl(v_dl)
        );

        junstim_model #(.STEP_NS(SLOW_STEP), .R_LOAD(R_LOAD), .C_DL(C_FAST)) electrode_fast (
            .vdd(vdd), .iref(iref), .trim(trim),
            .en(en), .phase(phase), .msw(msw), .nsw(nsw),
            .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .sd(sd), .dump(dump),
            .i_stim(i_stim_fast), .i_sink(i_sink_fast), .v_sink(v_sink_fast), .v_dl(v_dl_fast)
        );

        junstim_model #(.STEP_NS(SLOW_STEP), .R_LOAD(R_FAST_LOAD), .C_DL(C_FAST)) electrode_1k (
            .vdd(vdd), .iref(iref), .trim(trim),
            .en(en), .phase(phase), .msw(msw), .nsw(nsw),
            .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .sd(sd), .dump(dump),
            .i_stim(i_stim_1k), .i_sink(i_sink_1k), .v_sink(v_sink_1k), .v_dl(v_dl_1k)
        );

        // Keep the sums local and publish them, since array writes on every step are slow
        initial begin
            slow_peak[run] = 0.0;
            slow_peak_fast[run] = 0.0;
            slow_peak_1k[run] = 0.0;
            #(SLOW_STEP / 2);
            while (!slow_done) begin
                if (slow_measuring) begin
                    if (bridge_seen == CATHODIC || bridge_seen == ANODIC) begin
                        net += i_stim;
                        net_fast += i_stim_fast;
                    end
                    if (v_dl > peak || -v_dl > peak) begin
                        peak = v_dl > 0.0 ? v_dl : -v_dl;
                        slow_peak[run] = peak;
                    end
                    if (v_dl_fast > peak_fast || -v_dl_fast > peak_fast) begin
                        peak_fast = v_dl_fast > 0.0 ? v_dl_fast : -v_dl_fast;
                        slow_peak_fast[run] = peak_fast;
                    end
                    if (v_dl_1k > peak_1k || -v_dl_1k > peak_1k) begin
                        peak_1k = v_dl_1k > 0.0 ? v_dl_1k : -v_dl_1k;
                        slow_peak_1k[run] = peak_1k;
                    end
                end
                bridge_seen = {hs1, hs2, ls1, ls2};
                #(SLOW_STEP);
            end
            slow_net[run] = net * SLOW_STEP * 1.0e-9;
            slow_net_fast[run] = net_fast * SLOW_STEP * 1.0e-9;
            slow_published++;
        end
    end

    // Set the pulse of one slow run
    task automatic slow_pattern(int run, string label, bit anodic, int width_cath, int width_ip,
                                int width_anod, int width_dis);
        slow_label[run] = label;
        slow_anodic[run] = anodic;
        slow_t_cath[run] = 8'(width_cath);
        slow_t_ip[run] = 8'(width_ip);
        slow_t_anod[run] = 8'(width_anod);
        slow_t_dis[run] = 8'(width_dis);
        slow_reverse[run] = 1'b0;
    endtask

    // Change one slow run's pulse half way through
    task automatic slow_reversal(int run, string label, bit anodic, int width_cath, int width_ip,
                                 int width_anod, int width_dis);
        slow_label[run] = {slow_label[run], label};
        slow_reverse[run] = 1'b1;
        slow_next_anodic[run] = anodic;
        slow_next_t_cath[run] = 8'(width_cath);
        slow_next_t_ip[run] = 8'(width_ip);
        slow_next_t_anod[run] = 8'(width_anod);
        slow_next_t_dis[run] = 8'(width_dis);
    endtask

    // Run every pattern alongside the pulse checks, start held high after the hold-off
    initial begin
        slow_pattern(0, "cathodic-first, t 50/1/1/0", 1'b0, 50, 1, 1, 0);
        slow_pattern(1, "anodic-first, t 1/1/50/0", 1'b1, 1, 1, 50, 0);
        slow_pattern(2, "cathodic-first, t 1/0/2/4", 1'b0, 1, 0, 2, 4);
        slow_pattern(3, "anodic-first, t 2/0/1/4", 1'b1, 2, 0, 1, 4);
        slow_pattern(4, "cathodic-first, t 1/0/16/0", 1'b0, 1, 0, 16, 0);

        // Pump one sign, then reverse: a fast load has lost what is still booked
        slow_pattern(5, "cathodic 2/0/1/1", 1'b0, 2, 0, 1, 1);
        slow_reversal(5, ", then anodic 1/0/49/0", 1'b1, 1, 0, 49, 0);
        slow_pattern(6, "anodic 1/0/2/1", 1'b1, 1, 0, 2, 1);
        slow_reversal(6, ", then cathodic 49/0/1/0", 1'b0, 49, 0, 1, 0);

        // Reset with the main bench and wait out the hold-off
        #200;
        slow_rst_n = 1'b0;
        clocks(2);
        settle();
        slow_rst_n = 1'b1;
        clocks(HOLDOFF);

        // Hold start and measure
        settle();
        slow_measuring = 1'b1;
        slow_start = 1'b1;
        repeat (SLOW_CLOCKS) begin
            @(posedge clk);
            slow_clock++;
            if (slow_clock == SLOW_CLOCKS / 2) begin
                #(PERIOD / 4);
                slow_second_half = 1'b1;
            end
        end
        slow_measuring = 1'b0;
        settle();
        slow_start = 1'b0;
        slow_done = 1'b1;
    end

    // Wait for the slow runs and check the double layer against the bound of the charge
    // bookkeeping
    task automatic slow_double_layer();
        real run_seconds, average_bound, bound, bound_fast, average, average_fast;
        real peak, peak_fast, worst_average, worst_average_fast, worst_peak, worst_peak_fast;
        real peak_now, peak_fast_now, one_phase, worst_peak_1k;

        average_bound = LIMIT * CHARGE_UNIT / (CREDIT_CLOCKS * PERIOD * 1.0e-9);
        bound = LIMIT * CHARGE_UNIT / C_SLOW + average_bound * (R_LOAD + channel.r_sd);
        bound_fast = LIMIT * CHARGE_UNIT / C_FAST + average_bound * (R_LOAD + channel.r_sd);

        // Both 10 nF loads decay faster than the credit, so they hold at most one phase
        one_phase = LIMIT * CHARGE_UNIT / C_FAST * (1.0 + GAIN_TOLERANCE);
        $display("  mean net current bound %.2f uA (%0d units per %0d clocks)",
                 average_bound * 1.0e6, LIMIT, CREDIT_CLOCKS);
        $display("  |v_dl| bound %.4f V at 100 nF, %.4f V at 10 nF (%0d units / C %s",
                 bound, bound_fast, LIMIT,
                 $sformatf("+ mean bound * (%.0f + %.0f) Ohm)", R_LOAD, channel.r_sd));

        // Report the largest peaks as the runs go
        while (!slow_done) begin
            repeat (SLOW_REPORT_CLOCKS) if (!slow_done) @(posedge clk);
            peak_now = 0.0;
            peak_fast_now = 0.0;
            for (int run = 0; run < SLOW_RUNS; run++) begin
                peak_now = larger(peak_now, slow_peak[run]);
                peak_fast_now = larger(peak_fast_now, slow_peak_fast[run]);
            end
            $display("  %4.1f ms: largest |v_dl| %.4f V at 100 nF, %.4f V at 10 nF",
                     slow_clock / 1000.0, peak_now, peak_fast_now);
        end
        wait (slow_published == SLOW_RUNS);

        // Report each pattern and check it
        run_seconds = SLOW_CLOCKS * PERIOD * 1.0e-9;
        worst_average = 0.0;
        worst_average_fast = 0.0;
        worst_peak = 0.0;
        worst_peak_fast = 0.0;
        worst_peak_1k = 0.0;
        for (int run = 0; run < SLOW_RUNS; run++) begin
            average = slow_net[run] / run_seconds;
            average_fast = slow_net_fast[run] / run_seconds;
            peak = slow_peak[run];
            peak_fast = slow_peak_fast[run];
            $display("  %-46s 100 nF %.4f V, 10 nF %.4f V (1 kOhm %.4f V), mean %6.2f uA",
                     slow_label[run], peak, peak_fast, slow_peak_1k[run], average * 1.0e6);
            if (peak_fast > one_phase || slow_peak_1k[run] > one_phase)
                fail($sformatf("%s: |v_dl| above one phase at 10 nF", slow_label[run]));
            if (magnitude(average) > average_bound || magnitude(average_fast) > average_bound)
                fail($sformatf("%s: mean net current above the bound", slow_label[run]));
            if (peak > bound)
                fail($sformatf("%s: |v_dl| above the bound at 100 nF", slow_label[run]));
            if (peak_fast > bound_fast)
                fail($sformatf("%s: |v_dl| above the bound at 10 nF", slow_label[run]));
            worst_average = larger(worst_average, magnitude(average));
            worst_average_fast = larger(worst_average_fast, magnitude(average_fast));
            worst_peak = larger(worst_peak, peak);
            worst_peak_fast = larger(worst_peak_fast, peak_fast);
            worst_peak_1k = larger(worst_peak_1k, slow_peak_1k[run]);
        end

        $display("slow_dl_peak_v = %.4f", worst_peak);
        $display("slow_dl_avg_ua = %.3f", worst_average * 1.0e6);
        $display("slow_dl_bound_v = %.4f", bound);
        $display("fast_dl_peak_v = %.4f", worst_peak_fast);
        $display("fast_dl_avg_ua = %.3f", worst_average_fast * 1.0e6);
        $display("fast_dl_bound_v = %.4f", bound_fast);
        $display("fast_1k_dl_peak_v = %.4f", worst_peak_1k);
        $display("one_phase_v = %.4f", one_phase);
    endtask

    // A fault is expected only in the cut phases
    bit  fault_expected = 1'b0;
    time watchdog_trip = 0;

    always @(posedge fault) watchdog_trip = $time;

    always @(posedge fault) if (!fault_expected) fail($sformatf("watchdog tripped at %0t", $time));

    // Stop the main sequencer's clock, high or low, after the given rising edge of a full-scale
    // cathodic phase, and check the charge against the bound of the watchdog's longest trip
    task automatic cut_phase(string label, bit level, int edge_count);
        int  failures_before, count;
        time last_edge;
        real bound, delivered, full_scale;
        bit  phase_again;

        failures_before = failures;
        full_scale = 105.0 * iref;
        bound = full_scale * (1.0 + 2.0 * GAIN_TOLERANCE)
            * (edge_count * PERIOD + TRIP_MAX_NS + CUT_ALLOWANCE_NS) * 1.0e-9 / CHARGE_UNIT;

        // Start once the running charge allows it
        settle();
        set_pulse(1'b0, 7, 15, 50, 10, 50, 5);
        start = 1'b1;
        count = 0;
        while (busy !== 1'b1 && count < 4000) begin
            @(posedge clk);
            #(PERIOD / 10);
            count++;
        end
        settle();
        start = 1'b0;
        clear_integrals();
        watchdog.trip_ns = TRIP_MAX_NS;
        fault_expected = 1'b1;

        // Hold the clock from the given edge of the phase
        @(posedge phase);
        repeat (edge_count - 1) @(posedge clk);
        @(posedge clk);
        last_edge = $time;
        if (!level) @(negedge clk);
        dut_held_level = level;
        dut_clock_held = 1'b1;

        // Let the trip and the current's tail pass, then run the clock again with start high
        #(TRIP_MAX_NS + 10.0 * PERIOD);
        if (fault !== 1'b1) fail({label, ": no trip"});
        delivered = magnitude(charge_cathodic) / CHARGE_UNIT;
        if (level) @(posedge clk);
        else @(negedge clk);
        #1;
        dut_clock_held = 1'b0;
        clocks(3);
        settle();
        start = 1'b1;
        phase_again = 1'b0;
        repeat (100) begin
            @(posedge clk);
            #(PERIOD / 10);
            if (phase !== 1'b0 || busy !== 1'b0) phase_again = 1'b1;
        end
        settle();
        start = 1'b0;

        if (delivered > bound)
            fail($sformatf("%s: %.1f units against %.1f", label, delivered, bound));
        if (charge_anodic != 0.0 || phase_again) fail({label, ": a phase followed the cut"});
        $display("  %s: %.1f (bound %.1f), peak |v_dl| %.3f V, trip %.2f us after the edge   %s",
                 label, delivered, bound, dl_peak, real'(watchdog_trip - last_edge) / 1000.0,
                 failures == failures_before ? "ok" : "FAILED");

        // Reset clears the fault; wait out the hold-off
        rst_n = 1'b0;
        clocks(3);
        if (fault !== 1'b0) fail({label, ": fault still high in reset"});
        settle();
        rst_n = 1'b1;
        fault_expected = 1'b0;
        watchdog.trip_ns = TRIP_LEGAL_NS;
        clocks(HOLDOFF);
    endtask

    // Test sequence
    initial begin
        time accept_time, reset_time;
        int  hold_clocks, failures_before;
        real full_scale;

        $timeformat(-9, 0, " ns", 0);
        $display("Channel testbench, %0d ns clock, model step %.0f ns, load %.0f Ohm + %.0f nF",
                 PERIOD, STEP, R_LOAD, C_FAST * 1.0e9);

        // Reset and wait out the hold-off
        #200;
        rst_n = 1'b0;
        clocks(2);
        settle();
        rst_n = 1'b1;
        $display("Model settling tau_on %.3f us, tau_off %.3f us, lambda %.4f /V, r_sd %.0f Ohm",
                 channel.tau_on * 1.0e6, channel.tau_off * 1.0e6, channel.lambda, channel.r_sd);
        clocks(HOLDOFF);

        $display("Phase charge in units of 1 uA for 1 us against m * n * t");
        pulse("cathodic-first, full scale", 1'b0, 7, 15, 50, 10, 50, 5);
        pulse("anodic-first, full scale", 1'b1, 7, 15, 50, 10, 50, 5);

        // Run these while the running charge is still exactly zero from reset
        $display("Charge limit against a running charge of one unit");
        pulse("cathodic-first, leaves +1", 1'b0, 1, 1, 2, 1, 1, 0);
        refused_start("cathodic-first full scale on top (5251)", 1'b0, 7, 15, 50, 10, 50, 5);
        pulse("cathodic-first, full scale once decayed", 1'b0, 7, 15, 50, 10, 50, 5);
        pulse("anodic-first, leaves -1", 1'b1, 1, 1, 1, 1, 2, 0);
        refused_start("anodic-first full scale on top (-5251)", 1'b1, 7, 15, 50, 10, 50, 5);
        pulse("anodic-first, full scale once decayed", 1'b1, 7, 15, 50, 10, 50, 5);

        $display("Lower codes and other widths");
        pulse("cathodic-first, lowest code", 1'b0, 1, 1, 50, 10, 50, 5);
        pulse("anodic-first, lowest code", 1'b1, 1, 1, 50, 10, 50, 5);
        pulse("cathodic-first, mid code", 1'b0, 3, 5, 20, 2, 20, 3);
        pulse("anodic-first, m only", 1'b1, 7, 1, 12, 0, 12, 0);
        pulse("cathodic-first, n only, long phases", 1'b0, 1, 15, 200, 4, 200, 8);
        pulse("anodic-first, unbalanced", 1'b1, 4, 9, 10, 1, 30, 4);
        pulse("cathodic-first, unbalanced", 1'b0, 5, 6, 40, 3, 25, 2);
        pulse("cathodic-first, one-clock phases", 1'b0, 2, 8, 1, 1, 1, 1);
        pulse("anodic-first, one-clock phases", 1'b1, 6, 13, 1, 0, 1, 0);

        $display("Refused starts");
        refused_start("cathodic-first t_cath 0", 1'b0, 7, 15, 0, 1, 50, 1);
        refused_start("anodic-first t_anod 0", 1'b1, 7, 15, 50, 1, 0, 1);
        refused_start("cathodic-first full scale, t_cath 51 (5355)", 1'b0, 7, 15, 51, 1, 50, 1);
        refused_start("anodic-first full scale, t_anod 51 (5355)", 1'b1, 7, 15, 50, 1, 51, 1);

        $display("Clock lost at clock 25 of a full-scale cathodic phase of 50 (charge in units)");
        cut_phase("clock stopped high", 1'b1, 25);
        cut_phase("clock stopped low", 1'b0, 25);
        pulse("cathodic-first, full scale after the fault", 1'b0, 7, 15, 50, 10, 50, 5);

        $display("Reset in mid-pulse");
        failures_before = failures;
        full_scale = 105.0 * iref;

        // Start a full-scale pulse and reset it in the cathodic phase
        settle();
        set_pulse(1'b0, 7, 15, 50, 10, 50, 5);
        start = 1'b1;
        clocks(1);
        accept_time = $time - PERIOD / 10;
        settle();
        start = 1'b0;
        if (busy !== 1'b1) fail("pulse to be interrupted was not accepted");
        clocks(ARM_CLOCKS + 25);
        #(PERIOD / 5);
        if (phase !== 1'b1 || magnitude(i_stim) < 0.9 * full_scale)
            fail($sformatf("no full-scale current before reset (i_stim %.2f uA)", i_stim * 1.0e6));
        reset_time = $time;
        rst_n = 1'b0;

        // Drop what the model computed before it saw the reset
        #(STEP);
        clear_integrals();
        #(STEP);

        // Check the outputs in reset
        if ($isunknown(all_outputs)) fail($sformatf("unknown output in reset: %b", all_outputs));
        if ({busy, en, phase, msw} !== 6'd0 || {hs1, hs2, ls1, ls2, sd, dump} !== 6'b110011)
            fail($sformatf("outputs not at IDLE in reset: %b", all_outputs));
        if (i_stim != i_stim || i_sink != i_sink || v_dl != v_dl)
            fail("model output not a number in reset");

        // Hold reset for ten tail time constants at least
        hold_clocks = 3;
        while (hold_clocks * PERIOD * 1.0e-9 < 10.0 * channel.tau_off) hold_clocks++;
        clocks(hold_clocks);
        if (i_sink > 1.0e-3 * full_scale)
            fail($sformatf("sink still at %.3f uA after %0d clocks of reset", i_sink * 1.0e6,
                           hold_clocks));
        if (charge_cathodic != 0.0 || charge_anodic != 0.0)
            fail($sformatf("%.3f units through the bridge after reset",
                           (magnitude(charge_cathodic) + magnitude(charge_anodic)) / CHARGE_UNIT));
        $display("  reset %.1f clocks into the cathodic phase, sink %.4f uA after %0d clocks  %s",
                 real'(reset_time - accept_time) / PERIOD - ARM_CLOCKS, i_sink * 1.0e6,
                 hold_clocks, failures == failures_before ? "ok" : "FAILED");
        // Release, then start during the hold-off and after it
        settle();
        rst_n = 1'b1;
        clocks(10);
        refused_start("start in the hold-off after reset", 1'b0, 1, 1, 1, 1, 1, 1);
        clocks(HOLDOFF);
        pulse("cathodic-first, full scale after reset", 1'b0, 7, 15, 50, 10, 50, 5);
        sampling = 1'b0;

        $display("Slow double layer, start held %0d ms after the hold-off, m 7 n 15, %.0f Ohm load",
                 SLOW_CLOCKS / 1000, R_LOAD);
        slow_double_layer();

        clocks(3);
        $display("Finished at %0t", $time);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish(0);
    end

endmodule
