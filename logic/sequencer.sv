// Biphasic pulse sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       anodic_first,
    input  logic [3:0] ncode,
    input  logic [2:0] mcode,
    input  logic [7:0] t_cath,
    input  logic [7:0] t_ip,
    input  logic [7:0] t_anod,
    input  logic [7:0] t_dis,
    input  logic       fault,
    output logic       busy,
    output logic       refused,
    output logic       en,
    output logic       phase,
    output logic [2:0] msw,
    output logic [3:0] nsw,
    output logic       hs1,
    output logic       hs2,
    output logic       ls1,
    output logic       ls2,
    output logic       sd,
    output logic       dump,
    output logic       tick
);

    localparam int CHARGE_LIMIT = 5250;
    localparam int ARM_CLOCKS = 16;
    localparam int HOLDOFF_CLOCKS = 1024;

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        ARM    = 3'd1,
        FIRST  = 3'd2,
        IP     = 3'd3,
        SECOND = 3'd4,
        DIS    = 3'd5,
        FAULT  = 3'd6
    } state_t;

    state_t state;
    state_t state_next;
    state_t upcoming;
    logic [7:0] remaining;
    logic [7:0] remaining_next;
    logic last;

    // Fault response
    logic       fault_meta;
    logic       fault_seen;
    logic [7:0] elapsed;
    logic [7:0] elapsed_next;
    logic [7:0] width_limit;
    logic       count_error;
    logic       count_fault;
    logic       stop;
    logic       en_reg;
    logic       phase_reg;
    logic [2:0] msw_reg;
    logic       ls1_reg;
    logic       ls2_reg;
    logic       sd_reg;
    logic       dump_reg;

    // Pulse settings registered at start
    logic        anodic_reg;
    logic [2:0]  mcode_reg;
    logic [3:0]  ncode_reg;
    logic [7:0]  t_first_reg;
    logic [7:0]  t_ip_reg;
    logic [7:0]  t_second_reg;
    logic [7:0]  t_dis_reg;
    logic [12:0] q_first_reg;
    logic [12:0] q_second_reg;

    // Running charge in units of 1/256 of 1 uA for one clock (cathodic positive).
    // A pulse starts only at zero and each phase holds at most 5250 units, so
    // 5250 * 256 < 2**21 fits 22 bits signed.
    logic signed [21:0] charge;
    logic signed [21:0] charge_next;
    logic        [20:0] charge_magnitude;
    logic        [20:0] decay_credit;

    logic [9:0] holdoff_count;
    logic       holdoff_done;

    // Charge of the requested pulse
    logic [6:0]  q;
    logic [14:0] q_cath;
    logic [14:0] q_anod;
    logic [14:0] q_first;
    logic [14:0] q_second;
    logic refuse;
    logic accept;

    assign q = mcode * ncode;
    assign q_cath = q * t_cath;
    assign q_anod = q * t_anod;
    assign q_first = anodic_first ? q_anod : q_cath;
    assign q_second = anodic_first ? q_cath : q_anod;

    assign charge_magnitude = charge < 22'sd0 ? 21'(-charge) : 21'(charge);

    // Start only once the running charge has decayed to zero. A load that decays faster than
    // the credit may already have lost a charge that is still booked, so booked charge of one
    // sign cannot make room for a phase of the other: the electrode would take both.
    assign refuse = !holdoff_done
        || t_cath == 8'd0 || t_anod == 8'd0
        || q_cath > CHARGE_LIMIT || q_anod > CHARGE_LIMIT
        || charge_magnitude != 21'd0;

    assign accept = state == IDLE && start && !refuse;

    // A second counter runs up beside remaining, so their sum is the state's width less one on
    // every clock. A bit flip in either, or in the width, breaks the sum and is taken as a
    // fault at the next edge, so a corrupted count can never stretch a phase. Comparing
    // remaining with the width alone would miss a flip that stays below the width.
    // Width less one of a state, the count that remaining starts from when the state begins
    function automatic logic [7:0] width_less_one(state_t s, logic [7:0] first, logic [7:0] ip,
                                                  logic [7:0] second, logic [7:0] dis);
        case (s)
            ARM:     return 8'(ARM_CLOCKS - 1);
            FIRST:   return first - 8'd1;
            IP:      return ip == 8'd0 ? 8'd0 : ip - 8'd1;
            SECOND:  return second - 8'd1;
            DIS:     return dis - 8'd1;
            default: return 8'd0;
        endcase
    endfunction

    assign width_limit = width_less_one(state, t_first_reg, t_ip_reg, t_second_reg, t_dis_reg);

    assign count_error = {1'b0, remaining} + {1'b0, elapsed} != {1'b0, width_limit};

    // Sequence the states
    assign last = remaining == 8'd0;

    always_comb begin
        upcoming = state;
        if (last) begin
            case (state)
                ARM:     upcoming = FIRST;
                FIRST:   upcoming = IP;
                IP:      upcoming = SECOND;
                SECOND:  if (t_dis_reg != 8'd0) upcoming = DIS;
                         else upcoming = IDLE;
                DIS:     upcoming = IDLE;
                default: upcoming = IDLE;
            endcase
        end
    end

    always_comb begin
        state_next = upcoming;
        if (state == IDLE && accept) state_next = ARM;
        if (fault_seen || count_fault || count_error) state_next = FAULT;

        remaining_next = remaining - 8'd1;
        if (state_next != state) begin
            remaining_next = width_less_one(state_next, t_first_reg, t_ip_reg, t_second_reg,
                                            t_dis_reg);
        end else if (state == IDLE || state == FAULT) begin
            remaining_next = 8'd0;
        end

        elapsed_next = state_next != state || state == IDLE || state == FAULT
            ? 8'd0 : elapsed + 8'd1;
    end

    // Book each phase at its end and credit the decay while SD is on.
    // Below one unit the credit is held at one LSB per clock, because the floor
    // alone stalls there and would block a full-charge start for good.
    assign decay_credit = (charge_magnitude >> 8) == 21'd0 && charge != 22'sd0
        ? 21'd1 : charge_magnitude >> 8;

    always_comb begin
        charge_next = charge;
        if (state == FIRST && last) begin
            charge_next = anodic_reg
                ? charge - $signed({1'b0, q_first_reg, 8'd0})
                : charge + $signed({1'b0, q_first_reg, 8'd0});
        end else if (state == SECOND && last) begin
            charge_next = anodic_reg
                ? charge + $signed({1'b0, q_second_reg, 8'd0})
                : charge - $signed({1'b0, q_second_reg, 8'd0});
        end else if (state == IDLE || state == DIS) begin
            charge_next = charge < 22'sd0
                ? charge + $signed({1'b0, decay_credit})
                : charge - $signed({1'b0, decay_credit});
        end
    end

    // Rising-edge registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            remaining     <= 8'd0;
            elapsed       <= 8'd0;
            charge        <= 22'sd0;
            holdoff_count <= 10'd0;
            holdoff_done  <= 1'b0;
            refused       <= 1'b0;
            busy          <= 1'b0;
            en_reg        <= 1'b0;
            phase_reg     <= 1'b0;
            msw_reg       <= 3'd0;
            tick          <= 1'b0;
            fault_meta    <= 1'b0;
            fault_seen    <= 1'b0;
            count_fault   <= 1'b0;
            anodic_reg    <= 1'b0;
            mcode_reg     <= 3'd0;
            ncode_reg     <= 4'd0;
            t_first_reg   <= 8'd0;
            t_ip_reg      <= 8'd0;
            t_second_reg  <= 8'd0;
            t_dis_reg     <= 8'd0;
            q_first_reg   <= 13'd0;
            q_second_reg  <= 13'd0;
        end else begin
            state     <= state_next;
            remaining <= remaining_next;
            elapsed   <= elapsed_next;
            charge    <= charge_next;

            if (!holdoff_done) begin
                holdoff_count <= holdoff_count + 10'd1;
                holdoff_done  <= holdoff_count == 10'(HOLDOFF_CLOCKS - 1);
            end

            fault_meta  <= fault;
            fault_seen  <= fault_meta;
            count_fault <= count_fault || count_error;
            if (busy) tick <= !tick;

            refused   <= start && (state == FAULT || (state == IDLE && refuse));
            busy      <= state_next != IDLE && state_next != FAULT;
            en_reg    <= state_next != IDLE && state_next != DIS && state_next != FAULT;
            phase_reg <= state_next == FIRST || state_next == SECOND;
            msw_reg   <= state_next == FIRST || state_next == SECOND ? mcode_reg : 3'd0;

            if (accept) begin
                anodic_reg   <= anodic_first;
                mcode_reg    <= mcode;
                ncode_reg    <= ncode;
                t_first_reg  <= anodic_first ? t_anod : t_cath;
                t_ip_reg     <= t_ip;
                t_second_reg <= anodic_first ? t_cath : t_anod;
                t_dis_reg    <= t_dis;
                q_first_reg  <= 13'(q_first);
                q_second_reg <= 13'(q_second);
            end
        end
    end

    assign nsw = ncode_reg;

    // Bridge pattern of the state the next rising edge enters, in cathodic-first
    // terms (a = electrode side driven first, b = the other side)
    logic hs_a, hs_b, ls_a, ls_b, sd_pattern;

    always_comb begin
        {hs_a, hs_b, ls_a, ls_b, sd_pattern} = 5'b11001;
        case (upcoming)
            ARM:     {hs_a, hs_b, ls_a, ls_b, sd_pattern} = 5'b01000;
            FIRST:   {hs_a, hs_b, ls_a, ls_b, sd_pattern} = 5'b01100;
            IP:      {hs_a, hs_b, ls_a, ls_b, sd_pattern} = 5'b01000;
            SECOND:  {hs_a, hs_b, ls_a, ls_b, sd_pattern} = 5'b10010;
            DIS:     {hs_a, hs_b, ls_a, ls_b, sd_pattern} = 5'b10001;
            default: {hs_a, hs_b, ls_a, ls_b, sd_pattern} = 5'b11001;
        endcase
    end

    // Move the bridge half a clock ahead of the state, and only while no current
    // flows, so the low side never switches under current. Once a fault is sampled
    // the high sides keep the pattern they had.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hs1      <= 1'b1;
            hs2      <= 1'b1;
            ls1_reg  <= 1'b0;
            ls2_reg  <= 1'b0;
            sd_reg   <= 1'b1;
            dump_reg <= 1'b1;
        end else if (fault_seen || count_fault || state == FAULT) begin
            ls1_reg  <= 1'b0;
            ls2_reg  <= 1'b0;
            sd_reg   <= 1'b1;
            dump_reg <= 1'b1;
        end else if (!phase_reg) begin
            hs1      <= anodic_reg ? hs_b : hs_a;
            hs2      <= anodic_reg ? hs_a : hs_b;
            ls1_reg  <= anodic_reg ? ls_b : ls_a;
            ls2_reg  <= anodic_reg ? ls_a : ls_b;
            sd_reg   <= sd_pattern;
            dump_reg <= !ls_a && !ls_b;
        end
    end

    // Stop the current and open the low sides at once on a fault, whatever the clock does. The
    // raw fault acts here without a clock; the flops above only take it once it is sampled.
    assign stop  = fault || count_fault;
    assign en    = en_reg && !stop;
    assign phase = phase_reg && !stop;
    assign msw   = stop ? 3'd0 : msw_reg;
    assign ls1   = ls1_reg && !stop;
    assign ls2   = ls2_reg && !stop;
    assign sd    = sd_reg || stop;
    assign dump  = dump_reg || stop;

endmodule
