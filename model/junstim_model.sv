// Junstim channel, real-number model

`timescale 1ns / 1ps

module junstim_model #(
    parameter string PARAMETER_FILE = "",
    parameter real   STEP_NS = 10.0,
    parameter real   R_LOAD = 10.0e3,
    parameter real   C_DL = 10.0e-9,
    parameter real   V_REST = 1.5
) (
    input  real        vdd,
    input  real        iref,
    input  logic [4:0] trim,
    input  logic       en,
    input  logic       phase,
    input  logic [2:0] msw,
    input  logic [3:0] nsw,
    input  logic       hs1,
    input  logic       hs2,
    input  logic       ls1,
    input  logic       ls2,
    input  logic       sd,
    input  logic       dump,
    output real        i_stim,
    output real        i_sink,
    output real        v_sink,
    output real        v_dl
);

    // Characterised at the sink held at 1.5 V, trim code 16
    localparam real V_CHAR = 1.5;
    localparam int TRIM_NOMINAL = 16;

    // Block parameters, read from PARAMETER_FILE
    localparam int REQUIRED = 22;
    real unit_gain;
    real n_offset;
    real n_weight [4];
    real m_weight [3];
    real sink_leak;
    real trim_step [5];
    real lambda;
    real v_sat;
    real tau_on;
    real tau_off;

    // Bridge and electrode
    real r_high;
    real r_low;
    real r_sd;
    real r_load = R_LOAD;
    real c_dl = C_DL;

    // Store one parameter by name and return its index, or -1 for an unknown name
    function automatic int store(string name, real value);
        if (name == "unit_gain") begin
            unit_gain = value;
            return 0;
        end
        else if (name == "n_offset") begin
            n_offset = value;
            return 1;
        end
        else if (name == "n_weight_0") begin
            n_weight[0] = value;
            return 2;
        end
        else if (name == "n_weight_1") begin
            n_weight[1] = value;
            return 3;
        end
        else if (name == "n_weight_2") begin
            n_weight[2] = value;
            return 4;
        end
        else if (name == "n_weight_3") begin
            n_weight[3] = value;
            return 5;
        end
        else if (name == "sink_leak") begin
            sink_leak = value;
            return 6;
        end
        else if (name == "m_weight_0") begin
            m_weight[0] = value;
            return 7;
        end
        else if (name == "m_weight_1") begin
            m_weight[1] = value;
            return 8;
        end
        else if (name == "m_weight_2") begin
            m_weight[2] = value;
            return 9;
        end
        else if (name == "trim_step_0") begin
            trim_step[0] = value;
            return 10;
        end
        else if (name == "trim_step_1") begin
            trim_step[1] = value;
            return 11;
        end
        else if (name == "trim_step_2") begin
            trim_step[2] = value;
            return 12;
        end
        else if (name == "trim_step_3") begin
            trim_step[3] = value;
            return 13;
        end
        else if (name == "trim_step_4") begin
            trim_step[4] = value;
            return 14;
        end
        else if (name == "lambda") begin
            lambda = value;
            return 15;
        end
        else if (name == "v_sat") begin
            v_sat = value;
            return 16;
        end
        else if (name == "tau_on") begin
            tau_on = value;
            return 17;
        end
        else if (name == "tau_off") begin
            tau_off = value;
            return 18;
        end
        else if (name == "r_high") begin
            r_high = value;
            return 19;
        end
        else if (name == "r_low") begin
            r_low = value;
            return 20;
        end
        else if (name == "r_sd") begin
            r_sd = value;
            return 21;
        end
        return -1;
    endfunction

    // Read the file and stop on an unknown, unreadable or missing parameter
    function automatic void read_parameters(string path);
        int file, index;
        string line, name;
        real value;
        logic [REQUIRED - 1:0] seen;
        seen = '0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "junstim_model: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "junstim_model: unreadable line in %s: %s", path, line);
            index = store(name, value);
            if (index < 0) $fatal(1, "junstim_model: unknown parameter %s", name);
            if (index < REQUIRED) seen[index] = 1'b1;
        end
        $fclose(file);
        if (seen != '1) $fatal(1, "junstim_model: %s lacks parameters (found %b)", path, seen);
    endfunction

    // I_t / I_ref against code 16
    function automatic real trim_gain(logic [4:0] code);
        real gain;
        gain = 1.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            gain += (real'(code[bit_index]) - real'(TRIM_NOMINAL >> bit_index & 1))
                * trim_step[bit_index];
        return gain;
    endfunction

    // n-DAC current in units of bit 0, with the leakage of the units switched off
    function automatic real n_units(logic [3:0] code);
        real units;
        units = n_offset;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (code[bit_index]) units += n_weight[bit_index];
        return units;
    endfunction

    // m-DAC current in units of bit 0
    function automatic real m_units(logic [2:0] code);
        real units;
        units = 0.0;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (code[bit_index]) units += m_weight[bit_index];
        return units;
    endfunction

    // Programmed current at the characterisation voltage, with the leakage into the sink
    function automatic real programmed(real reference, logic [4:0] code, logic [3:0] n,
                                       logic [2:0] m);
        return reference * unit_gain * trim_gain(code) * n_units(n) * m_units(m) + sink_leak;
    endfunction

    // Sink current against the sink voltage, output resistance and compliance
    function automatic real sink_law(real programmed_current, real v);
        if (v >= v_sat) return programmed_current * (1.0 + lambda * (v - V_CHAR));
        if (v <= 0.0) return 0.0;
        return programmed_current * (1.0 + lambda * (v_sat - V_CHAR)) * v / v_sat;
    endfunction

    // Current into a sink fed from head through resistance, solved for the sink voltage
    function automatic real path_current(real programmed_current, real head, real resistance);
        real saturated, triode;
        saturated = programmed_current * (1.0 + lambda * (head - V_CHAR))
            / (1.0 + programmed_current * lambda * resistance);
        if (head - saturated * resistance >= v_sat) return saturated;
        triode = programmed_current * (1.0 + lambda * (v_sat - V_CHAR)) / v_sat;
        if (head <= 0.0) return 0.0;
        return triode * head / (1.0 + triode * resistance);
    endfunction

    // Resistance across the electrodes with SD and both high sides
    function automatic real shunt(logic sd_on, logic high_sides_on);
        if (sd_on && high_sides_on) return r_sd * 2.0 * r_high / (r_sd + 2.0 * r_high);
        if (sd_on) return r_sd;
        return 2.0 * r_high;
    endfunction

    initial begin
        string path;
        path = PARAMETER_FILE;
        void'($value$plusargs("junstim_parameters=%s", path));
        if (path == "") $fatal(1, "junstim_model: no parameter file");
        read_parameters(path);
    end

    real target;
    real settled;
    real head;
    real resistance;
    real step_s;
    int  sign;

    initial begin
        i_stim = 0.0;
        i_sink = 0.0;
        v_sink = 0.0;
        v_dl = 0.0;
        settled = 0.0;
        step_s = STEP_NS * 1.0e-9;
        #0;

        forever begin
            // Electrode path of the bridge state
            sign = 0;
            if (ls1 && hs2 && !ls2 && !hs1) sign = -1;
            else if (ls2 && hs1 && !ls1 && !hs2) sign = 1;
            resistance = r_high + r_load + r_low;
            head = vdd - sign * v_dl;

            // Programmed current, with the compliance of the path. With no low side on, the
            // sink is taken as held at V_REST, which lets a static bench set its voltage.
            if (en && phase)
                target = sign == 0 ? sink_law(programmed(iref, trim, nsw, msw), V_REST)
                    : path_current(programmed(iref, trim, nsw, msw), head, resistance);
            else
                target = 0.0;

            // First-order settling at each phase edge
            settled += (target - settled)
                * (1.0 - $exp(-step_s / (target > settled ? tau_on : tau_off)));
            i_sink = settled;
            v_sink = sign == 0 ? V_REST : head - settled * resistance;

            // Electrode current: the sink through the bridge, or SD's discharge
            if (sign != 0) i_stim = sign * settled;
            else if (sd || (hs1 && hs2)) i_stim = -v_dl / (r_load + shunt(sd, hs1 && hs2));
            else i_stim = 0.0;

            v_dl += i_stim * step_s / c_dl;
            #(STEP_NS);
        end
    end

endmodule
