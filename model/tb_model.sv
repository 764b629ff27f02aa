// Junstim model, static transfer and one phase

`timescale 1ns / 1ps

module tb_model #(
    parameter int  TRIM_LOW = 0,
    parameter int  TRIM_HIGH = 31,
    parameter real SINK_LOW = 0.3,
    parameter real SINK_HIGH = 1.0,
    parameter real PHASE_R_LOAD = 10.0e3,
    parameter real PHASE_C_DL = 10.0e-9
);

    logic       en = 1'b1;
    logic       phase = 1'b0;
    logic [2:0] msw = 3'd0;
    logic [3:0] nsw = 4'd0;
    logic [4:0] trim = 5'd16;
    real        vdd;
    real        i_stim, i_sink, v_sink, v_dl;
    real        i_sink_low, i_sink_high;
    real        iref = 1.0e-6;

    // The bridge rests with both low sides off, so each sink sits at its rest voltage
    junstim_model dut (
        .vdd(vdd), .iref(iref), .trim(trim), .en(en), .phase(phase), .msw(msw), .nsw(nsw),
        .hs1(1'b1), .hs2(1'b1), .ls1(1'b0), .ls2(1'b0), .sd(1'b1), .dump(1'b1),
        .i_stim(i_stim), .i_sink(i_sink), .v_sink(v_sink), .v_dl(v_dl)
    );

    junstim_model #(.STEP_NS(1000.0), .V_REST(SINK_LOW)) dut_low (
        .vdd(vdd), .iref(iref), .trim(trim), .en(en), .phase(phase), .msw(msw), .nsw(nsw),
        .hs1(1'b1), .hs2(1'b1), .ls1(1'b0), .ls2(1'b0), .sd(1'b1), .dump(1'b1),
        .i_stim(), .i_sink(i_sink_low), .v_sink(), .v_dl()
    );

    junstim_model #(.STEP_NS(1000.0), .V_REST(SINK_HIGH)) dut_high (
        .vdd(vdd), .iref(iref), .trim(trim), .en(en), .phase(phase), .msw(msw), .nsw(nsw),
        .hs1(1'b1), .hs2(1'b1), .ls1(1'b0), .ls2(1'b0), .sd(1'b1), .dump(1'b1),
        .i_stim(), .i_sink(i_sink_high), .v_sink(), .v_dl()
    );

    // Cathodic phase through the bridge into the electrode load, from IDLE
    localparam real PULSE_STEP_NS = 10.0;
    logic       pulse_en = 1'b0;
    logic       pulse_phase = 1'b0;
    logic [2:0] pulse_msw = 3'd0;
    logic [3:0] pulse_nsw = 4'd0;
    logic       hs1 = 1'b1, hs2 = 1'b1, ls1 = 1'b0, ls2 = 1'b0, sd = 1'b1, dump = 1'b1;
    real        pulse_stim, pulse_sink, pulse_v_sink, pulse_v_dl;

    junstim_model #(.STEP_NS(PULSE_STEP_NS), .R_LOAD(PHASE_R_LOAD), .C_DL(PHASE_C_DL)) dut_pulse (
        .vdd(vdd), .iref(iref), .trim(5'd16), .en(pulse_en), .phase(pulse_phase),
        .msw(pulse_msw), .nsw(pulse_nsw),
        .hs1(hs1), .hs2(hs2), .ls1(ls1), .ls2(ls2), .sd(sd), .dump(dump),
        .i_stim(pulse_stim), .i_sink(pulse_sink), .v_sink(pulse_v_sink), .v_dl(pulse_v_dl)
    );

    real n_curve [16];
    real m_curve [8];
    real lsb, dnl, inl, dnl_n, dnl_m, inl_n, inl_m, full_scale, current;
    real current_low, current_high, full_scale_low, full_scale_high, trim_low, trim_high;
    real charge;
    int  table_mode;
    bit  phase_done = 1'b0;
    string schedule;

    real curve [16];

    // Settle one code and return the sink current
    task automatic settle_at(input int n, input int m, input int code, output real current);
        nsw = 4'(n);
        msw = 3'(m);
        trim = 5'(code);
        phase = 1'b1;
        #30000;
        current = i_sink;
        current_low = i_sink_low;
        current_high = i_sink_high;
        phase = 1'b0;
        #10000;
    endtask

    // Apply the schedule's control events and integrate the electrode current in its window.
    // Each step is sampled half a step after the model computed it.
    task automatic run_phase(input string path, output real charge);
        int file, count, en_level, phase_level, m, n, high_1, high_2, low_1, low_2, short, dumped;
        real time_ns, from_ns, to_ns, sample_ns;
        string line, kind;
        charge = 0.0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tb_model: cannot open %s", path);
        if ($fgets(line, file) <= 0 || $sscanf(line, "%s %f %f", kind, from_ns, to_ns) != 3
            || kind != "window")
            $fatal(1, "tb_model: %s does not begin with its window", path);
        sample_ns = PULSE_STEP_NS / 2.0;
        count = 0;
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s %f %d %d %d %d %d %d %d %d %d %d", kind, time_ns, en_level,
                        phase_level, m, n, high_1, high_2, low_1, low_2, short, dumped) != 12
                || kind != "event")
                $fatal(1, "tb_model: unreadable event in %s: %s", path, line);
            while (sample_ns < time_ns) begin
                #(sample_ns - $realtime);
                if (sample_ns >= from_ns && sample_ns < to_ns)
                    charge += pulse_stim * PULSE_STEP_NS * 1.0e-9;
                sample_ns += PULSE_STEP_NS;
            end
            if (time_ns > $realtime) #(time_ns - $realtime);
            {pulse_en, pulse_phase, pulse_msw, pulse_nsw} = {1'(en_level), 1'(phase_level),
                                                             3'(m), 4'(n)};
            {hs1, hs2, ls1, ls2, sd, dump} = {1'(high_1), 1'(high_2), 1'(low_1), 1'(low_2),
                                              1'(short), 1'(dumped)};
            count++;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "tb_model: %s holds no events", path);
        while (sample_ns < to_ns) begin
            #(sample_ns - $realtime);
            if (sample_ns >= from_ns) charge += pulse_stim * PULSE_STEP_NS * 1.0e-9;
            sample_ns += PULSE_STEP_NS;
        end
    endtask

    // Largest DNL and INL of the curve, in LSB, end points as reference
    task automatic linearity(input int top, output real worst_dnl, output real worst_inl);
        lsb = (curve[top] - curve[0]) / top;
        worst_dnl = 0.0;
        worst_inl = 0.0;
        for (int code = 1; code <= top; code++) begin
            dnl = (curve[code] - curve[code - 1]) / lsb - 1.0;
            inl = (curve[code] - curve[0]) / lsb - code;
            if ((dnl < 0 ? -dnl : dnl) > worst_dnl) worst_dnl = dnl < 0 ? -dnl : dnl;
            if ((inl < 0 ? -inl : inl) > worst_inl) worst_inl = inl < 0 ? -inl : inl;
        end
    endtask

    // Cathodic phase, from the schedule file if one is given
    initial begin
        if ($value$plusargs("phase_schedule=%s", schedule)) begin
            $display("model: one phase from %s", schedule);
            run_phase(schedule, charge);
            $display("q_phase_model_nc = %.6f", -charge * 1.0e9);
        end
        phase_done = 1'b1;
    end

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 3.3;
        table_mode = $test$plusargs("table");
        #100;

        // Full scale, with the sink at the two other rest voltages
        $display("model: full scale at trim code 16, sink at 1.5, %.2f and %.2f V", SINK_LOW,
                 SINK_HIGH);
        settle_at(15, 7, 16, full_scale);
        full_scale_low = current_low;
        full_scale_high = current_high;

        // Full scale at two other trim codes
        $display("model: full scale at trim codes %0d and %0d", TRIM_LOW, TRIM_HIGH);
        settle_at(15, 7, TRIM_LOW, trim_low);
        settle_at(15, 7, TRIM_HIGH, trim_high);

        // n-DAC at m 7 and m-DAC at n 15
        $display("model: n-DAC codes 0 to 15, m-DAC codes 0 to 7");
        for (int code = 0; code < 16; code++) settle_at(code, 7, 16, n_curve[code]);
        for (int code = 0; code < 8; code++) settle_at(15, code, 16, m_curve[code]);
        for (int code = 0; code < 16; code++) curve[code] = n_curve[code];
        linearity(15, dnl_n, inl_n);
        for (int code = 0; code < 8; code++) curve[code] = m_curve[code];
        linearity(7, dnl_m, inl_m);

        // Every product and every trim code for the record
        if (table_mode) begin
            for (int m = 1; m < 8; m++)
                for (int n = 1; n < 16; n++) begin
                    settle_at(n, m, 16, current);
                    $display("product %0d %0d %0d %.9e", m * n, m, n, current);
                end
            for (int code = 0; code < 32; code++) begin
                settle_at(15, 7, code, current);
                $display("trim %0d %.9e", code, current);
            end
            for (int code = 0; code < 16; code++) $display("ncurve %0d %.9e", code, n_curve[code]);
            for (int code = 0; code < 8; code++) $display("mcurve %0d %.9e", code, m_curve[code]);
        end

        wait (phase_done);
        $display("fs_model_ua = %.5f", full_scale * 1.0e6);
        $display("fs_sink_low_model_ua = %.5f", full_scale_low * 1.0e6);
        $display("fs_sink_high_model_ua = %.5f", full_scale_high * 1.0e6);
        $display("fs_trim_low_model_ua = %.5f", trim_low * 1.0e6);
        $display("fs_trim_high_model_ua = %.5f", trim_high * 1.0e6);
        $display("dnl_n_lsb = %.4f", dnl_n);
        $display("dnl_m_lsb = %.4f", dnl_m);
        $display("inl_n_lsb = %.4f", inl_n);
        $display("inl_m_lsb = %.4f", inl_m);
        $finish(0);
    end

endmodule
