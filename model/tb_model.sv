// Junstim model, static transfer

`timescale 1ns / 1ps

module tb_model;

    logic       en = 1'b1;
    logic       phase = 1'b0;
    logic [2:0] msw = 3'd0;
    logic [3:0] nsw = 4'd0;
    logic [4:0] trim = 5'd16;
    real        vdd;
    real        i_stim, i_sink, v_sink, v_dl;
    real        iref = 1.0e-6;

    // The bridge rests with both low sides off, so the sink sits at the characterisation voltage
    junstim_model dut (
        .vdd(vdd), .iref(iref), .trim(trim), .en(en), .phase(phase), .msw(msw), .nsw(nsw),
        .hs1(1'b1), .hs2(1'b1), .ls1(1'b0), .ls2(1'b0), .sd(1'b1), .dump(1'b1),
        .i_stim(i_stim), .i_sink(i_sink), .v_sink(v_sink), .v_dl(v_dl)
    );

    // Settle one code and return the sink current
    task automatic settle_at(input int n, input int m, input int code, output real current);
        nsw = 4'(n);
        msw = 3'(m);
        trim = 5'(code);
        phase = 1'b1;
        #30000;
        current = i_sink;
        phase = 1'b0;
        #10000;
    endtask

    real n_curve [16];
    real m_curve [8];
    real lsb, dnl, inl, dnl_n, dnl_m, inl_n, inl_m, full_scale, current;
    int  table_mode;

    real curve [16];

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

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 3.3;
        table_mode = $test$plusargs("table");
        #100;

        // Full scale
        $display("model: full scale at trim code 16");
        settle_at(15, 7, 16, full_scale);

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

        $display("fs_model_ua = %.5f", full_scale * 1.0e6);
        $display("dnl_n_lsb = %.4f", dnl_n);
        $display("dnl_m_lsb = %.4f", dnl_m);
        $display("inl_n_lsb = %.4f", inl_n);
        $display("inl_m_lsb = %.4f", inl_m);
        $finish(0);
    end

endmodule
