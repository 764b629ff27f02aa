// Sequencer testbench

`timescale 1ns / 1ps

module tb_sequencer;

    localparam int PERIOD = 1000;
    localparam int LIMIT = 5250;
    localparam int HOLDOFF = 1024;

    localparam int S_IDLE = 0;
    localparam int S_ARM = 1;
    localparam int S_FIRST = 2;
    localparam int S_IP = 3;
    localparam int S_SECOND = 4;
    localparam int S_DIS = 5;
    localparam int S_FAULT = 6;

    // Watchdog trip times of the model: the shortest over the corners scaled to this bench's
    // clock (1.05 us against the slowest legal 1.0204 us), and a typical one for the trip cases
    localparam real TRIP_LEGAL_NS = 1030.0;
    localparam real TRIP_NS = 1450.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       anodic_first = 1'b0;
    logic [3:0] ncode = 4'd0;
    logic [2:0] mcode = 3'd0;
    logic [7:0] t_cath = 8'd1;
    logic [7:0] t_ip = 8'd1;
    logic [7:0] t_anod = 8'd1;
    logic [7:0] t_dis = 8'd1;

    logic       busy, refused, en, phase;
    logic [2:0] msw;
    logic [3:0] nsw;
    logic       hs1, hs2, ls1, ls2, sd, dump;
    logic       tick, fault;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .anodic_first(anodic_first),
        .ncode(ncode), .mcode(mcode),
        .t_cath(t_cath), .t_ip(t_ip), .t_anod(t_anod), .t_dis(t_dis), .fault(fault),
        .busy(busy), .refused(refused), .en(en), .phase(phase), .msw(msw), .nsw(nsw),
        .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .sd(sd), .dump(dump), .tick(tick)
    );

    tb_watchdog #(.TRIP_NS(TRIP_LEGAL_NS)) watchdog (
        .tick(tick), .busy(busy), .rst_n(rst_n), .fault(fault)
    );

    // The clock runs on a fixed grid and can be held at either level. Held for whole periods,
    // it comes back in phase with the grid.
    bit clock_held = 1'b0;
    always #(PERIOD / 2) if (!clock_held) clk = ~clk;

    int failures = 0;
    int reset_unknown = 0;
    bit reset_applied = 1'b0;
    int reports = 0;
    int seed = 20250611;

    // Reference model state
    int  model_clock = 0;
    int  model_state = S_IDLE;
    int  model_offset = 0;
    int  model_charge = 0;
    bit  model_anodic = 1'b0;
    int  model_m = 0;
    int  model_n = 0;
    int  model_width_first = 0;
    int  model_width_ip = 0;
    int  model_width_second = 0;
    int  model_width_dis = 0;
    int  model_q_first = 0;
    int  model_q_second = 0;
    bit  model_refused = 1'b0;
    bit  model_accepted = 1'b0;
    bit  model_meta = 1'b0;
    bit  model_seen = 1'b0;
    bit  model_tick = 1'b0;
    time model_accept_time = 0;
    logic [5:0] model_bridge = 6'b110011;

    // Switch table {hs1, hs2, ls1, ls2, sd, dump} per state and polarity
    function automatic logic [5:0] pattern(int state, bit anodic);
        case ({anodic, 3'(state)})
            {1'b0, 3'(S_ARM)}:    return 6'b010001;
            {1'b0, 3'(S_FIRST)}:  return 6'b011000;
            {1'b0, 3'(S_IP)}:     return 6'b010001;
            {1'b0, 3'(S_SECOND)}: return 6'b100100;
            {1'b0, 3'(S_DIS)}:    return 6'b100011;
            {1'b1, 3'(S_ARM)}:    return 6'b100001;
            {1'b1, 3'(S_FIRST)}:  return 6'b100100;
            {1'b1, 3'(S_IP)}:     return 6'b100001;
            {1'b1, 3'(S_SECOND)}: return 6'b011000;
            {1'b1, 3'(S_DIS)}:    return 6'b010011;
            default:              return 6'b110011;
        endcase
    endfunction

    // State of the accepted pulse a given number of rising edges after acceptance
    function automatic int segment(int offset);
        int edge_count;
        edge_count = 16;
        if (offset < edge_count) return S_ARM;
        edge_count += model_width_first;
        if (offset < edge_count) return S_FIRST;
        edge_count += model_width_ip;
        if (offset < edge_count) return S_IP;
        edge_count += model_width_second;
        if (offset < edge_count) return S_SECOND;
        edge_count += model_width_dis;
        if (offset < edge_count) return S_DIS;
        return S_IDLE;
    endfunction

    function automatic int abs_int(int value);
        return value < 0 ? -value : value;
    endfunction

    function automatic int decayed(int charge);
        int credit;
        credit = abs_int(charge) / 256;
        if (credit == 0 && charge != 0) credit = 1;
        return charge > 0 ? charge - credit : charge + credit;
    endfunction

    function automatic bit refusal(bit anodic, int m, int n, int width_cath, int width_anod,
                                   int charge, int clock);
        int q;
        q = m * n;
        return clock <= HOLDOFF || width_cath == 0 || width_anod == 0
            || q * width_cath > LIMIT || q * width_anod > LIMIT
            || charge != 0;
    endfunction

    // Advance the model at each rising edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_clock = 0;
            model_state = S_IDLE;
            model_offset = 0;
            model_charge = 0;
            model_anodic = 1'b0;
            model_m = 0;
            model_n = 0;
            model_refused = 1'b0;
            model_accepted = 1'b0;
            model_meta = 1'b0;
            model_seen = 1'b0;
            model_tick = 1'b0;
        end else begin
            int previous;
            int following;
            bit refuse_now;
            model_clock++;
            previous = model_state;
            model_refused = 1'b0;
            model_accepted = 1'b0;

            following = previous == S_IDLE || previous == S_FAULT ? previous
                : segment(model_offset + 1);
            if (previous == S_FAULT && start) model_refused = 1'b1;
            if (previous == S_IDLE && start) begin
                refuse_now = refusal(anodic_first, mcode, ncode, t_cath, t_anod, model_charge,
                                     model_clock);
                if (refuse_now) begin
                    model_refused = 1'b1;
                end else begin
                    model_accepted = 1'b1;
                    model_accept_time = $time;
                    model_anodic = anodic_first;
                    model_m = mcode;
                    model_n = ncode;
                    model_width_first = anodic_first ? t_anod : t_cath;
                    model_width_second = anodic_first ? t_cath : t_anod;
                    model_width_ip = t_ip == 0 ? 1 : t_ip;
                    model_width_dis = t_dis;
                    model_q_first = model_m * model_n * model_width_first;
                    model_q_second = model_m * model_n * model_width_second;
                    following = S_ARM;
                end
            end

            // A sampled fault ends any state, and a cut phase is not booked
            if (model_seen) following = S_FAULT;

            if (previous == S_FIRST && following == S_IP)
                model_charge += (model_anodic ? -256 : 256) * model_q_first;
            else if (previous == S_SECOND && following != S_SECOND && following != S_FAULT)
                model_charge -= (model_anodic ? -256 : 256) * model_q_second;
            else if (previous == S_IDLE || previous == S_DIS)
                model_charge = decayed(model_charge);

            if (previous != S_IDLE && previous != S_FAULT) model_tick = !model_tick;
            model_seen = model_meta;
            model_meta = fault === 1'b1;

            model_offset = model_accepted ? 0 : model_offset + 1;
            model_state = following;
        end
    end

    // Bridge pattern of the next state, taken only at a falling edge without current
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_bridge = pattern(S_IDLE, 1'b0);
        end else if (model_seen || model_state == S_FAULT) begin
            model_bridge = {model_bridge[5:4], 4'b0011};
        end else if (!(model_state == S_FIRST || model_state == S_SECOND)) begin
            model_bridge = pattern(model_state == S_IDLE ? S_IDLE : segment(model_offset + 1),
                                   model_anodic);
        end
    end

    // Compare every output with the model
    task automatic report(string edge_name, string signal, int expected, int actual);
        failures++;
        reports++;
        if (reports <= 30)
            $display("  FAIL at %0t (%s edge): %s expected %0d, got %0d",
                     $time, edge_name, signal, expected, actual);
    endtask

    // While fault is high the current and the low sides are off whatever the state
    task automatic compare(string edge_name);
        bit model_phase, model_busy, model_en, stopped;
        logic [5:0] model_pins;
        stopped = fault === 1'b1;
        model_busy = model_state != S_IDLE && model_state != S_FAULT;
        model_en = model_state >= S_ARM && model_state <= S_SECOND && !stopped;
        model_phase = (model_state == S_FIRST || model_state == S_SECOND) && !stopped;
        model_pins = stopped ? {model_bridge[5:4], 4'b0011} : model_bridge;
        if (busy !== model_busy) report(edge_name, "busy", model_busy, busy);
        if (refused !== model_refused) report(edge_name, "refused", model_refused, refused);
        if (en !== model_en) report(edge_name, "en", model_en, en);
        if (phase !== model_phase) report(edge_name, "phase", model_phase, phase);
        if (msw !== (model_phase ? 3'(model_m) : 3'd0))
            report(edge_name, "msw", model_phase ? model_m : 0, msw);
        if (nsw !== 4'(model_n)) report(edge_name, "nsw", model_n, nsw);
        if (tick !== model_tick) report(edge_name, "tick", model_tick, tick);
        if ({hs1, hs2, ls1, ls2, sd, dump} !== model_pins)
            report(edge_name, "bridge {hs1,hs2,ls1,ls2,sd,dump}", model_pins,
                   {hs1, hs2, ls1, ls2, sd, dump});
    endtask

    // The model does not count clocks inside a state, so it stands aside while a counter is
    // corrupted
    bit checking = 1'b1;

    always @(posedge clk) if (reset_applied && checking) begin
        #100;
        compare("rising");
    end

    always @(negedge clk) if (reset_applied && checking) begin
        #100;
        compare("falling");
    end

    // A fault is expected only in the trip cases
    bit fault_expected = 1'b0;

    always @(posedge fault) if (!fault_expected) begin
        failures++;
        $display("  FAIL watchdog tripped at %0t outside a trip case", $time);
    end

    // Unknown-output watch and stimulus helpers
    `include "tb_stimulus.svh"

    always @(negedge rst_n) begin
        #1;
        reset_applied = 1'b1;
        compare("reset");
    end

    // Record output changes of traced pulses
    bit     tracing = 1'b0;
    int     event_count = 0;
    longint event_time[0:63];
    string  event_name[0:63];
    int     event_value[0:63];

    task automatic record(string name, int value);
        if (tracing && event_count < 64) begin
            event_time[event_count] = $time - model_accept_time;
            event_name[event_count] = name;
            event_value[event_count] = value;
            event_count++;
            $display("    %7.1f clk  %-5s -> %0d", real'($time - model_accept_time) / PERIOD, name,
                     value);
        end
    endtask

    always @(busy)  record("busy", busy);
    always @(en)    record("en", en);
    always @(phase) record("phase", phase);
    always @(hs1)   record("hs1", hs1);
    always @(hs2)   record("hs2", hs2);
    always @(ls1)   record("ls1", ls1);
    always @(ls2)   record("ls2", ls2);
    always @(sd)    record("sd", sd);
    always @(dump)  record("dump", dump);

    // Time of the given change relative to acceptance, -1 when absent
    function automatic longint event_at(string name, int value, int occurrence);
        int seen;
        seen = 0;
        for (int index = 0; index < event_count; index++) begin
            if (event_name[index] == name && event_value[index] == value) begin
                seen++;
                if (seen == occurrence) return event_time[index];
            end
        end
        return -1;
    endfunction

    task automatic expect_time(string label, string name, int value, int occurrence,
                               longint expected);
        longint actual;
        actual = event_at(name, value, occurrence);
        if (actual != expected) begin
            failures++;
            $display("  FAIL %s: %s -> %0d (#%0d) at %0d ns after start, expected %0d ns", label,
                     name, value, occurrence, actual, expected);
        end
    endtask


    // Drive start for exactly one rising edge and return the response
    int fired_clock = 0;

    task automatic fire(output bit accepted, output bit was_refused);
        bit was_busy;
        settle();
        was_busy = busy;
        start = 1'b1;
        @(posedge clk);
        #(PERIOD / 10);
        fired_clock = model_clock;
        accepted = !was_busy && busy;
        was_refused = refused;
        settle();
        start = 1'b0;
    endtask

    task automatic expect_start(string label, bit want_accept);
        bit accepted, was_refused;
        fire(accepted, was_refused);
        if (accepted == want_accept && was_refused == !want_accept) begin
            $display("  %-44s %s", label, want_accept ? "accepted" : "refused");
        end else begin
            failures++;
            $display("  FAIL %-39s accepted %0d refused %0d", label, accepted, was_refused);
        end
    endtask

    task automatic wait_idle();
        int count;
        count = 0;
        while (busy !== 1'b0 && count < 4000) begin
            @(posedge clk);
            #(PERIOD / 10);
            count++;
        end
        if (busy !== 1'b0) begin
            failures++;
            $display("  FAIL pulse did not end within 4000 clocks");
        end
    endtask

    // Wait in IDLE until the running charge has decayed to zero
    task automatic wait_drained();
        int count;
        count = 0;
        while (model_charge != 0 && count < 20000) begin
            @(posedge clk);
            count++;
        end
        #(PERIOD / 10);
    endtask

    // Start on rising edge number `count` after reset release
    task automatic start_at_clock(int count, bit want_accept);
        string label;
        int guard;
        guard = 0;
        while (model_clock < count - 1 && guard < 4000) begin
            @(posedge clk);
            #1;
            guard++;
        end
        $sformat(label, "start at clock %0d after reset", count);
        expect_start(label, want_accept);
        if (fired_clock != count) begin
            failures++;
            $display("  FAIL start landed on clock %0d instead", fired_clock);
        end
    endtask

    // Check the half-clock offsets of one traced pulse
    task automatic check_pulse_timing(string label, bit anodic, int width_cath, int width_ip,
                                      int width_anod, int width_dis);
        string ls_first, ls_second, hs_first, hs_second;
        longint rise1, fall1, rise2, fall2, idle;
        int ip_clocks;
        ip_clocks = width_ip == 0 ? 1 : width_ip;
        ls_first = anodic ? "ls2" : "ls1";
        ls_second = anodic ? "ls1" : "ls2";
        hs_first = anodic ? "hs2" : "hs1";
        hs_second = anodic ? "hs1" : "hs2";
        rise1 = 16 * PERIOD;
        fall1 = rise1 + (anodic ? width_anod : width_cath) * PERIOD;
        rise2 = fall1 + ip_clocks * PERIOD;
        fall2 = rise2 + (anodic ? width_cath : width_anod) * PERIOD;
        idle = fall2 + width_dis * PERIOD;

        expect_time(label, "busy", 1, 1, 0);
        expect_time(label, hs_first, 0, 1, PERIOD / 2);
        expect_time(label, "sd", 0, 1, PERIOD / 2);
        expect_time(label, "phase", 1, 1, rise1);
        expect_time(label, ls_first, 1, 1, rise1 - PERIOD / 2);
        expect_time(label, "phase", 0, 1, fall1);
        expect_time(label, ls_first, 0, 1, fall1 + PERIOD / 2);
        expect_time(label, "phase", 1, 2, rise2);
        expect_time(label, ls_second, 1, 1, rise2 - PERIOD / 2);
        expect_time(label, hs_first, 1, 1, rise2 - PERIOD / 2);
        expect_time(label, hs_second, 0, 1, rise2 - PERIOD / 2);
        expect_time(label, "phase", 0, 2, fall2);
        expect_time(label, ls_second, 0, 1, fall2 + PERIOD / 2);
        expect_time(label, "sd", 1, 1, fall2 + PERIOD / 2);
        expect_time(label, "en", 0, 1, fall2);
        expect_time(label, "busy", 0, 1, idle);
        expect_time(label, hs_second, 1, 1, width_dis == 0 ? idle + PERIOD / 2 : idle - PERIOD / 2);
    endtask

    task automatic traced_pulse(string label, bit anodic, int m, int n, int width_cath,
                                int width_ip, int width_anod, int width_dis);
        int failures_before;
        failures_before = failures;
        wait_drained();
        settle();
        set_pulse(anodic, m, n, width_cath, width_ip, width_anod, width_dis);
        event_count = 0;
        $display("  %s: m %0d n %0d t_cath %0d t_ip %0d t_anod %0d t_dis %0d", label, m, n,
                 width_cath, width_ip, width_anod, width_dis);
        tracing = 1'b1;
        expect_start(label, 1'b1);
        wait_idle();
        clocks(2);
        tracing = 1'b0;
        check_pulse_timing(label, anodic, width_cath, width_ip, width_anod, width_dis);
        $display("  %-44s %s", label, failures == failures_before ? "ok" : "FAILED");
    endtask

    // Hold start high from IDLE and count refusals until the second acceptance. The
    // first pulse leaves 5145 units (code 105, 50 clocks against 1), and the second
    // uses the probe settings.
    task automatic running_charge(string label, bit first_anodic, bit probe_anodic,
                                  int probe_cath, int probe_anod);
        int refusals, acceptances, count, expected, charge;
        bit was_busy;
        wait_drained();
        settle();
        if (first_anodic) set_pulse(1'b1, 7, 15, 1, 1, 50, 0);
        else set_pulse(1'b0, 7, 15, 50, 1, 1, 0);
        start = 1'b1;
        refusals = 0;
        acceptances = 0;
        count = 0;
        was_busy = busy;
        while (acceptances < 2 && count < 10000) begin
            @(posedge clk);
            #(PERIOD / 10);
            if (refused) refusals++;
            if (busy && !was_busy) begin
                acceptances++;
                set_pulse(probe_anodic, 7, 15, probe_cath, 1, probe_anod, 0);
            end
            was_busy = busy;
            count++;
        end
        settle();
        start = 1'b0;

        // Count the decay steps until the running charge is zero, directly
        expected = 0;
        charge = (first_anodic ? -5145 : 5145) * 256;
        for (int step = 0; step < 100000 && charge != 0; step++) begin
            charge = decayed(charge);
            expected++;
        end

        if (acceptances == 2 && refusals == expected) begin
            $display("  %-44s refused for %0d clocks, then accepted", label, refusals);
        end else begin
            failures++;
            $display("  FAIL %-39s acceptances %0d refusals %0d (expected %0d)", label,
                     acceptances, refusals, expected);
        end
        wait_idle();
    endtask

    // Mostly short widths, with a full-range one now and then
    function automatic int random_width();
        if (($random(seed) & 3) == 0) return $random(seed) & 255;
        return $random(seed) & 15;
    endfunction

    task automatic random_settings(bit full_range);
        bit anodic;
        int m, n, width_cath, width_ip, width_anod, width_dis;
        anodic = $random(seed) & 1;
        m = $random(seed) & 7;
        n = $random(seed) & 15;
        width_cath = full_range ? $random(seed) & 255 : random_width();
        width_ip = full_range ? $random(seed) & 255 : $random(seed) & 7;
        width_anod = full_range ? $random(seed) & 255 : random_width();
        width_dis = full_range ? $random(seed) & 255 : $random(seed) & 7;
        set_pulse(anodic, m, n, width_cath, width_ip, width_anod, width_dis);
    endtask

    // Random pulses, inputs changed mid-pulse and starts while busy. Seven starts in eight wait
    // for the running charge to reach zero, so most are accepted and the rest test the refusal.
    task automatic random_pulses(int count);
        int accepted_count, refused_count, gap;
        bit accepted, was_refused;
        accepted_count = 0;
        refused_count = 0;
        for (int index = 0; index < count; index++) begin
            if (($random(seed) & 7) != 0) wait_drained();
            settle();
            random_settings(1'b0);
            fire(accepted, was_refused);
            if (accepted) accepted_count++;
            if (was_refused) refused_count++;

            for (int step = 0; step < 5000 && busy; step++) begin
                next_slot();
                if (($random(seed) & 7) == 0) begin
                    random_settings(1'b1);
                    start = $random(seed) & 1;
                end
            end
            start = 1'b0;

            gap = $random(seed) & 63;
            if (($random(seed) & 15) == 0) gap = 600 + ($random(seed) & 1023);
            clocks(gap);
        end
        $display("  %0d random starts: %0d accepted, %0d refused", count, accepted_count,
                 refused_count);
        if (accepted_count < count / 2) begin
            failures++;
            $display("  FAIL fewer than half of the random starts were accepted");
        end
    endtask

    // Times of the last rising edge, the last phase fall and the last trip
    time last_rise = 0;
    time phase_fall = 0;
    time trip_time = 0;
    time trip_edge = 0;
    always @(posedge clk) last_rise = $time;
    always @(negedge phase) phase_fall = $time;
    always @(posedge fault) begin
        trip_time = $time;
        trip_edge = last_rise;
    end

    // Hold the clock at a level from its next edge to that level
    task automatic stop_clock(bit level);
        if (level) @(posedge clk);
        else @(negedge clk);
        clock_held = 1'b1;
    endtask

    // Release it a quarter period before the grid's next edge, so it keeps its phase
    task automatic resume_clock();
        time target, now;
        target = clk ? 3 * PERIOD / 4 : PERIOD / 4;
        now = $time % PERIOD;
        #((target - now + PERIOD) % PERIOD);
        clock_held = 1'b0;
    endtask

    // Run one clock at twice the period, high for 1.5 periods, so the trip comes before its fall
    task automatic slow_clock();
        @(posedge clk);
        clock_held = 1'b1;
        #(PERIOD + PERIOD / 4);
        clock_held = 1'b0;
    endtask

    task automatic check(bit condition, string message);
        if (!condition) begin
            failures++;
            $display("  FAIL %s", message);
        end
    endtask

    // After a cut: the clock runs again, the sequencer enters FAULT with busy low and refuses
    // every start, and reset clears it
    task automatic fault_state(string label);
        bit ever_busy, ever_phase, tick_moved;
        int refusals;
        logic tick_before;
        clocks(3);
        check(busy === 1'b0, {label, ": busy still high three clocks after the fault"});
        settle();
        start = 1'b1;
        ever_busy = 1'b0;
        ever_phase = 1'b0;
        refusals = 0;
        tick_before = tick;
        tick_moved = 1'b0;
        repeat (20) begin
            @(posedge clk);
            #(PERIOD / 10);
            if (refused === 1'b1) refusals++;
            if (busy !== 1'b0) ever_busy = 1'b1;
            if (phase !== 1'b0 || en !== 1'b0 || msw !== 3'd0) ever_phase = 1'b1;
            if (tick !== tick_before) tick_moved = 1'b1;
        end
        settle();
        start = 1'b0;
        check(refusals == 20, $sformatf("%s: %0d of 20 starts refused in FAULT", label, refusals));
        check(!ever_busy && !ever_phase, {label, ": a start ran in FAULT"});
        check(!tick_moved, {label, ": tick moved in FAULT"});
        check(fault === 1'b1 || dut.count_fault === 1'b1, {label, ": fault cleared before reset"});

        // Reset clears the fault and the bridge returns to IDLE
        rst_n = 1'b0;
        #(PERIOD / 10);
        check(fault === 1'b0, {label, ": fault still high in reset"});
        check({busy, en, phase, msw} === 6'd0 && {hs1, hs2, ls1, ls2, sd, dump} === 6'b110011,
              {label, ": outputs not at IDLE in reset"});
        clocks(2);
        settle();
        rst_n = 1'b1;
        checking = 1'b1;
        fault_expected = 1'b0;
        watchdog.trip_ns = TRIP_LEGAL_NS;
        set_pulse(1'b0, 3, 5, 12, 4, 12, 5);
        start_at_clock(HOLDOFF, 1'b0);
        start_at_clock(HOLDOFF + 1, 1'b1);
        wait_idle();
    endtask

    // Start a pulse, stop the clock (mode 0 low, 1 high) or slow it (mode 2) after some clocks
    // of one state, and check the response to the trip
    task automatic trip_case(string label, int state_wanted, int clocks_in, int mode);
        int guard, failures_before;
        logic [1:0] high_sides;
        time stop_edge;
        failures_before = failures;
        wait_drained();
        settle();
        set_pulse(1'b0, 3, 5, 12, 4, 12, 5);
        expect_start(label, 1'b1);
        watchdog.trip_ns = TRIP_NS;
        fault_expected = 1'b1;
        guard = 0;
        while (model_state != state_wanted && guard < 100) begin
            @(posedge clk);
            #1;
            guard++;
        end
        repeat (clocks_in - 1) @(posedge clk);

        // Stop or slow the clock until the watchdog trips. With the clock slowed the bridge
        // may still take one more pattern before the fault is sampled.
        if (mode == 2) begin
            guard = 0;
            while (fault !== 1'b1 && guard < 10) begin
                slow_clock();
                guard++;
            end
            high_sides = {hs1, hs2};
        end else begin
            stop_clock(mode == 1);
            #1;
            stop_edge = last_rise;
            high_sides = {hs1, hs2};
            #(real'(stop_edge) + TRIP_NS - 100.0 - real'($time));
            check(fault === 1'b0, {label, ": tripped early"});
            #(200);
            check(trip_edge == stop_edge, {label, ": trip not timed from the last edge"});
        end

        // The current stops and the low sides open, the high sides stay
        check(fault === 1'b1, {label, ": no trip"});
        check(trip_time - trip_edge >= TRIP_NS - 1.0 && trip_time - trip_edge <= TRIP_NS + 1.0,
              $sformatf("%s: tripped %0d ns after the last edge", label, trip_time - trip_edge));
        check(phase === 1'b0 && msw === 3'd0 && en === 1'b0, {label, ": current path not off"});
        check({ls1, ls2, sd, dump} === 4'b0011, {label, ": low sides, SD or DUMP not forced"});
        check(hs1 === 1'b1 || hs2 === 1'b1, {label, ": no high side on"});
        if (state_wanted == S_FIRST || state_wanted == S_SECOND)
            check(phase_fall == trip_time, {label, ": phase did not fall at the trip"});
        if (mode != 2) begin
            check({hs1, hs2} === high_sides, {label, ": high sides moved"});
            check(busy === 1'b1, {label, ": busy fell without a clock"});
            resume_clock();
        end

        fault_state(label);
        $display("  %-44s %s", label, failures == failures_before ? "ok" : "FAILED");
    endtask

    // A force takes a static value only
    logic [7:0] corrupted;

    // Flip one bit of a counter a quarter clock into a phase and check that the phase is not
    // stretched
    task automatic corrupt_case(string label, bit up_counter, int bit_index, int clocks_in);
        int failures_before;
        time rise, fall;
        failures_before = failures;
        wait_drained();
        settle();
        set_pulse(1'b0, 3, 5, 40, 4, 40, 5);
        expect_start(label, 1'b1);
        fault_expected = 1'b0;
        @(posedge phase);
        rise = $time;
        repeat (clocks_in) @(posedge clk);
        #(PERIOD / 4);
        checking = 1'b0;
        if (up_counter) begin
            corrupted = dut.elapsed ^ (8'd1 << bit_index);
            force dut.elapsed = corrupted;
            #1;
            release dut.elapsed;
        end else begin
            corrupted = dut.remaining ^ (8'd1 << bit_index);
            force dut.remaining = corrupted;
            #1;
            release dut.remaining;
        end
        @(posedge clk);
        #(PERIOD / 10);
        fall = phase_fall;
        check(phase === 1'b0 && dut.count_fault === 1'b1, {label, ": phase not cut"});
        check(fall > rise && fall - rise <= 40 * PERIOD,
              $sformatf("%s: phase not ended within its 40 clocks", label));
        check({ls1, ls2, sd, dump} === 4'b0011 && en === 1'b0, {label, ": not forced off"});
        check(fault === 1'b0, {label, ": watchdog tripped"});
        fault_state(label);
        $display("  %-44s %s", label, failures == failures_before ? "ok" : "FAILED");
    endtask

    // Test sequence
    initial begin
        bit accepted, was_refused;
        int failures_before;

        $timeformat(-9, 0, " ns", 0);
        $display("Sequencer testbench, %0d ns clock", PERIOD);
        #200;
        rst_n = 1'b0;
        clocks(2);
        settle();
        rst_n = 1'b1;

        $display("Hold-off after power-up reset");
        set_pulse(1'b0, 1, 1, 2, 1, 2, 1);
        start_at_clock(1, 1'b0);
        start_at_clock(512, 1'b0);
        start_at_clock(HOLDOFF, 1'b0);
        start_at_clock(HOLDOFF + 1, 1'b1);
        wait_idle();

        $display("Switch table, edge by edge (times in clocks from acceptance)");
        traced_pulse("cathodic-first", 1'b0, 3, 5, 3, 2, 3, 3);
        traced_pulse("anodic-first", 1'b1, 3, 5, 3, 2, 3, 3);
        traced_pulse("cathodic-first, t_ip 1, t_dis 1", 1'b0, 7, 15, 2, 1, 2, 1);
        traced_pulse("anodic-first, t_ip 1, t_dis 1", 1'b1, 7, 15, 2, 1, 2, 1);

        $display("Interphase and discharge widths of zero");
        traced_pulse("t_ip 0 acts as 1 (cathodic-first)", 1'b0, 2, 2, 4, 0, 4, 2);
        traced_pulse("t_ip 0 acts as 1 (anodic-first)", 1'b1, 2, 2, 4, 0, 4, 2);
        traced_pulse("t_dis 0 (cathodic-first)", 1'b0, 2, 2, 4, 3, 4, 0);
        traced_pulse("t_dis 0 (anodic-first)", 1'b1, 2, 2, 4, 3, 4, 0);

        $display("Charge limit of 5250");
        for (int polarity = 0; polarity < 2; polarity++) begin
            settle();
            set_pulse(polarity, 7, 15, 50, 1, 50, 1);
            expect_start(polarity ? "anodic-first m 7 n 15 t 50 (5250)"
                                  : "cathodic-first m 7 n 15 t 50 (5250)", 1'b1);
            wait_idle();
            wait_drained();
            settle();
            set_pulse(polarity, 7, 15, 51, 1, 50, 1);
            expect_start("m 7 n 15 t_cath 51 (5355)", 1'b0);
            settle();
            set_pulse(polarity, 7, 15, 50, 1, 51, 1);
            expect_start("m 7 n 15 t_anod 51 (5355)", 1'b0);
            settle();
            set_pulse(polarity, 7, 3, 250, 1, 250, 1);
            expect_start("m 7 n 3 t 250 (5250)", 1'b1);
            wait_idle();
            wait_drained();
            settle();
            set_pulse(polarity, 3, 7, 251, 1, 250, 1);
            expect_start("m 3 n 7 t_cath 251 (5271)", 1'b0);
            settle();
            set_pulse(polarity, 7, 3, 250, 1, 251, 1);
            expect_start("m 7 n 3 t_anod 251 (5271)", 1'b0);
        end

        $display("Zero phase widths");
        for (int polarity = 0; polarity < 2; polarity++) begin
            settle();
            set_pulse(polarity, 1, 1, 0, 1, 5, 1);
            expect_start(polarity ? "anodic-first t_cath 0" : "cathodic-first t_cath 0", 1'b0);
            settle();
            set_pulse(polarity, 1, 1, 5, 1, 0, 1);
            expect_start(polarity ? "anodic-first t_anod 0" : "cathodic-first t_anod 0", 1'b0);
        end

        $display("Running charge, start repeated from IDLE");
        running_charge("cathodic-first 5250/105, same again", 1'b0, 1'b0, 50, 1);
        running_charge("anodic-first 5250/105, same again", 1'b1, 1'b1, 1, 50);
        running_charge("anodic-first residual, cathodic 105/5250", 1'b1, 1'b0, 1, 50);
        running_charge("cathodic-first residual, anodic 105/5250", 1'b0, 1'b1, 50, 1);

        // A fast load may have lost the booked charge already, so the opposite phase would
        // add to the electrode while it cancels in the books
        $display("Either phase against a residual charge");
        wait_drained();
        settle();
        set_pulse(1'b0, 7, 15, 50, 1, 1, 0);
        expect_start("cathodic-first leaves +5145", 1'b1);
        wait_idle();
        settle();
        set_pulse(1'b0, 7, 15, 5, 1, 5, 0);
        expect_start("balanced cathodic-first on top of it", 1'b0);
        settle();
        set_pulse(1'b1, 7, 15, 1, 1, 50, 0);
        expect_start("anodic-first -5250 against it", 1'b0);
        wait_drained();
        settle();
        set_pulse(1'b1, 7, 15, 1, 1, 50, 0);
        expect_start("anodic-first once it has decayed", 1'b1);
        wait_idle();
        wait_drained();
        settle();
        set_pulse(1'b1, 7, 15, 50, 10, 50, 0);
        expect_start("balanced pulse", 1'b1);
        wait_idle();
        settle();
        set_pulse(1'b0, 7, 15, 50, 10, 50, 0);
        expect_start("balanced pulse right after it", 1'b1);
        wait_idle();

        $display("Reset in mid-pulse");
        wait_drained();
        settle();
        set_pulse(1'b0, 7, 15, 50, 1, 50, 5);
        expect_start("pulse to be interrupted", 1'b1);
        clocks(40);
        #(PERIOD / 5);
        rst_n = 1'b0;
        #(PERIOD / 10);
        if ({hs1, hs2, ls1, ls2, sd, dump} !== 6'b110011 || busy !== 1'b0 || en !== 1'b0
            || phase !== 1'b0) begin
            failures++;
            $display("  FAIL outputs did not return to IDLE at reset");
        end else begin
            $display("  %-44s ok", "outputs at IDLE during reset");
        end
        clocks(3);
        settle();
        rst_n = 1'b1;
        set_pulse(1'b0, 1, 1, 1, 1, 1, 1);
        start_at_clock(1, 1'b0);
        start_at_clock(2, 1'b0);
        start_at_clock(700, 1'b0);
        start_at_clock(HOLDOFF, 1'b0);
        start_at_clock(HOLDOFF + 1, 1'b1);
        wait_idle();

        $display("Start while busy");
        settle();
        set_pulse(1'b0, 2, 3, 4, 2, 4, 3);
        expect_start("pulse", 1'b1);
        failures_before = failures;
        for (int step = 0; step < 40 && busy; step++) begin
            set_pulse(step & 1, 7, 15, 0, 0, 255, 0);
            fire(accepted, was_refused);
            if (was_refused || accepted) begin
                failures++;
                $display("  FAIL start while busy at step %0d", step);
            end
        end
        wait_idle();
        $display("  %-44s %s", "starts on every clock of the pulse ignored",
                 failures == failures_before ? "ok" : "FAILED");

        $display("Settings changed during a pulse");
        clocks(5);
        settle();
        set_pulse(1'b1, 5, 9, 6, 3, 6, 4);
        expect_start("pulse", 1'b1);
        failures_before = failures;
        for (int step = 0; step < 40 && busy; step++) begin
            settle();
            set_pulse(step & 1, step & 7, 15 - (step & 15), step, step + 1, 40 - step, step & 3);
        end
        wait_idle();
        $display("  %-44s %s", "pulse ran with the settings taken at start",
                 failures == failures_before ? "ok" : "FAILED");

        $display("Watchdog trips: clock stopped low, stopped high and slowed in each state");
        for (int mode = 0; mode < 3; mode++) begin
            string how;
            how = mode == 0 ? "stopped low" : mode == 1 ? "stopped high" : "slowed";
            trip_case({"ARM, clock ", how}, S_ARM, 5, mode);
            trip_case({"cathodic phase, clock ", how}, S_FIRST, 6, mode);
            trip_case({"interphase, clock ", how}, S_IP, 2, mode);
            trip_case({"anodic phase, clock ", how}, S_SECOND, 6, mode);
            trip_case({"discharge, clock ", how}, S_DIS, 2, mode);
        end

        $display("Corrupted counters in the cathodic phase (40 clocks)");
        corrupt_case("remaining bit 4 set at clock 31 (9 to 25)", 1'b0, 4, 30);
        corrupt_case("remaining bit 7 set at clock 11 (29 to 157)", 1'b0, 7, 10);
        corrupt_case("remaining bit 0 cleared, clock 29 (11 to 10)", 1'b0, 0, 28);
        corrupt_case("elapsed bit 2 cleared at clock 21 (20 to 16)", 1'b1, 2, 20);

        $display("Random pulses against the model (seed %0d)", seed);
        random_pulses(400);

        clocks(3);
        $display("Finished at %0t", $time);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish(0);
    end

endmodule
