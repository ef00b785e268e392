// Control logic of the Ankiro PLL, clocked by the squared reference.
`timescale 1ns / 1ps

module ankiro_ctrl #(
    parameter int BIAS_CYCLES = 50,         // 1 us
    parameter int SEARCH_SETTLE_CYCLES = 60,
    parameter int TAP_SETTLE_CYCLES = 25,
    parameter int OVERDRIVE_CYCLES = 28,
    parameter int RETURN_CYCLES = 35,
    parameter int RING_START_CYCLES = 5,
    parameter int SEARCH_WINDOW = 32,
    parameter int KVCO_WINDOW = 192,
    parameter int LOCK_WINDOW = 32,
    parameter int TRIM_GAIN = 83,           // (8 + code) * delta = TRIM_GAIN * N, G of model/trim.py
    parameter int TOLERANCE_SHIFT = 4,      // an end band is kept within 8N / 16 counts
    parameter int DONE_TIMEOUT = 16
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       meas_clk,
    input  logic       div_clk,

    input  logic       reg_write,
    input  logic [3:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,

    output logic       bias_en,
    output logic       ring_en,
    output logic       pump_en,
    output logic       clr,
    output logic       div_rst,
    output logic       fix4,
    output logic [1:0] sel,
    output logic [3:0] band,
    output logic [5:0] icp,
    output logic [2:0] nsel
);

    localparam logic [1:0] SEL_RELEASED = 2'b00;
    localparam logic [1:0] SEL_LOW = 2'b01;
    localparam logic [1:0] SEL_HIGH = 2'b10;
    localparam logic [1:0] SEL_MID = 2'b11;

    localparam logic [3:0] ADDRESS_CONTROL = 4'h0;
    localparam logic [3:0] ADDRESS_N = 4'h1;
    localparam logic [3:0] ADDRESS_BAND_OVERRIDE = 4'h2;
    localparam logic [3:0] ADDRESS_ICP_OVERRIDE = 4'h3;
    localparam logic [3:0] ADDRESS_STATUS = 4'h4;
    localparam logic [3:0] ADDRESS_BAND = 4'h5;
    localparam logic [3:0] ADDRESS_ICP = 4'h6;
    localparam logic [3:0] ADDRESS_BAND_COUNT = 4'h7;
    localparam logic [3:0] ADDRESS_LOW_COUNT = 4'h8;
    localparam logic [3:0] ADDRESS_LOW_COUNT_HIGH = 4'h9;
    localparam logic [3:0] ADDRESS_HIGH_COUNT = 4'hA;
    localparam logic [3:0] ADDRESS_HIGH_COUNT_HIGH = 4'hB;
    localparam logic [3:0] ADDRESS_STATE = 4'hC;

    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        NEIGHBOUR_COUNT,
        LOW_SETTLE,
        LOW_COUNT,
        HIGH_SETTLE,
        HIGH_COUNT,
        TRIM,
        CLOSED,
        STANDBY,
        WAKE,
        NO_BAND,
        OVERDRIVE
    } state_t;

    state_t state, state_next;

    // The sequence starts by itself, two edges after reset is released, so a release close to a clock edge cannot
    // split the state register.
    logic [1:0] release_sync;
    logic       released;

    assign released = release_sync[1];

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // REGISTERS
    logic       standby_request;
    logic       band_override_enable;
    logic       icp_override_enable;
    logic [4:0] n_value;
    logic [3:0] band_override;
    logic [5:0] icp_override;
    logic       lock, lost, no_band, cal_fail, bad_n;

    logic write_control, write_n, write_status, start, n_in_range, n_accepted;

    assign write_control = reg_write && reg_address == ADDRESS_CONTROL;
    assign write_n = reg_write && reg_address == ADDRESS_N;
    assign write_status = reg_write && reg_address == ADDRESS_STATUS;
    assign start = write_control && reg_write_data[0];
    assign n_in_range = reg_write_data >= 8'd12 && reg_write_data <= 8'd16;
    assign n_accepted = write_n && n_in_range;

    logic lost_event;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            standby_request <= 1'b0;
            band_override_enable <= 1'b0;
            icp_override_enable <= 1'b0;
            n_value <= 5'd16;
            band_override <= 4'd0;
            icp_override <= 6'd0;
            bad_n <= 1'b0;
            lost <= 1'b0;
        end else begin
            if (write_control) begin
                standby_request <= reg_write_data[1];
                band_override_enable <= reg_write_data[2];
                icp_override_enable <= reg_write_data[3];
            end
            if (n_accepted)
                n_value <= reg_write_data[4:0];
            if (reg_write && reg_address == ADDRESS_BAND_OVERRIDE)
                band_override <= reg_write_data[3:0];
            if (reg_write && reg_address == ADDRESS_ICP_OVERRIDE)
                icp_override <= reg_write_data[5:0];

            // Status bits are write-one-to-clear, and a new event wins over the clear
            if (write_status && reg_write_data[4])
                bad_n <= 1'b0;
            if (write_n && !n_in_range)
                bad_n <= 1'b1;
            if (write_status && reg_write_data[1])
                lost <= 1'b0;
            if (lost_event)
                lost <= 1'b1;
        end
    end

    logic gate;

    // MEASUREMENT COUNTER, meas_clk DOMAIN
    // The gate comes through two flops. The count is held after the gate closes and a done toggle tells the
    // reference side, which reads the held count only after the toggle has passed its own two flops.
    logic [1:0]  gate_sync;
    logic        gate_seen;
    logic [3:0]  count_low;
    logic        count_carry;
    logic [7:0]  count_high;
    logic        done_toggle;

    always_ff @(posedge meas_clk or negedge reset_n) begin
        if (!reset_n) begin
            gate_sync <= 2'b00;
            gate_seen <= 1'b0;
            count_low <= 4'd0;
            count_carry <= 1'b0;
            count_high <= 8'd0;
            done_toggle <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_seen <= gate_sync[1];
            if (gate_sync[1] && !gate_seen) begin
                count_low <= 4'd1;
                count_carry <= 1'b0;
                count_high <= 8'd0;
            end else begin
                // The carry into the high part is registered to keep the meas_clk path short (about 299 MHz at
                // its fastest, the ring at ff over 4). It is still applied on the edge that closes the gate, so
                // the held count is complete.
                if (gate_sync[1]) begin
                    count_low <= count_low + 4'd1;
                    count_carry <= count_low == 4'd15;
                end else begin
                    count_carry <= 1'b0;
                end
                count_high <= count_high + {7'd0, count_carry};
            end
            if (!gate_sync[1] && gate_seen)
                done_toggle <= !done_toggle;
        end
    end

    // MEASUREMENT CONTROL, REFERENCE DOMAIN
    logic        count_request, count_abort;
    logic        count_start;
    logic [7:0]  count_window;
    logic        count_waiting;
    logic [7:0]  gate_timer;
    logic [4:0]  done_timer;
    logic [2:0]  done_sync;
    logic        count_ready;
    logic [11:0] count_value;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            gate <= 1'b0;
            count_waiting <= 1'b0;
            gate_timer <= 8'd0;
            done_timer <= 5'd0;
            done_sync <= 3'b000;
            count_ready <= 1'b0;
            count_value <= 12'd0;
            count_start <= 1'b0;
        end else begin
            done_sync <= {done_sync[1:0], done_toggle};
            count_ready <= 1'b0;

            // The gate opens a cycle after the band pin moves, which gives the ring 20 ns to settle
            count_start <= count_request;
            if (count_abort) begin
                gate <= 1'b0;
                count_waiting <= 1'b0;
                count_start <= 1'b0;
            end else if (count_start) begin
                gate <= 1'b1;
                gate_timer <= count_window - 8'd1;
                count_waiting <= 1'b0;
            end else if (gate) begin
                if (gate_timer == 8'd0) begin
                    gate <= 1'b0;
                    count_waiting <= 1'b1;
                    done_timer <= 5'd0;
                end else begin
                    gate_timer <= gate_timer - 8'd1;
                end
            end else if (count_waiting) begin
                if (done_sync[2] != done_sync[1]) begin
                    count_value <= {count_high, count_low};
                    count_ready <= 1'b1;
                    count_waiting <= 1'b0;
                end else if (done_timer == 5'(DONE_TIMEOUT)) begin
                    // no meas_clk: the ring is not running, so read it as no count
                    count_value <= 12'd0;
                    count_ready <= 1'b1;
                    count_waiting <= 1'b0;
                end else begin
                    done_timer <= done_timer + 5'd1;
                end
            end
        end
    end

    // LOCK DETECTOR, div_clk DOMAIN
    logic [7:0] div_count, div_gray;

    always_ff @(posedge div_clk or negedge reset_n) begin
        if (!reset_n) begin
            div_count <= 8'd0;
            div_gray <= 8'd0;
        end else begin
            div_count <= div_count + 8'd1;
            div_gray <= (div_count + 8'd1) ^ ((div_count + 8'd1) >> 1);
        end
    end

    // The Gray count is captured on the falling reference edge, half a period from the edges that a locked loop
    // aligns div_clk to, and read on the next rising edge.
    logic [7:0] div_gray_capture, div_gray_sync, div_sampled, div_previous;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            div_gray_capture <= 8'd0;
        else
            div_gray_capture <= div_gray;
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            div_gray_sync <= 8'd0;
        else
            div_gray_sync <= div_gray_capture;
    end

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    assign div_sampled = gray_to_binary(div_gray_sync);

    // LOCK DETECTOR, REFERENCE DOMAIN
    logic [1:0] baseline_delay;
    logic [7:0] window_timer;
    logic [1:0] equal_windows;
    logic signed [8:0] window_error;
    logic signed [9:0] drift, drift_next;

    assign window_error = $signed({1'b0, div_sampled - div_previous}) - 9'sd32;
    assign drift_next = drift + {window_error[8], window_error};

    logic window_end;
    assign window_end = state == CLOSED && baseline_delay == 2'd0 && window_timer == 8'(LOCK_WINDOW - 1);
    assign lost_event = window_end && lock && (drift_next >= 10'sd2 || drift_next <= -10'sd2);

    // The first window starts on the second edge after closure, whose sample was captured before the first divided
    // edge, so every window holds 32 divided edges.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            baseline_delay <= 2'd2;
            window_timer <= 8'd0;
            div_previous <= 8'd0;
            equal_windows <= 2'd0;
            drift <= 10'sd0;
            lock <= 1'b0;
        end else if (state != CLOSED) begin
            baseline_delay <= 2'd2;
            window_timer <= 8'd0;
            equal_windows <= 2'd0;
            drift <= 10'sd0;
            lock <= 1'b0;
        end else if (baseline_delay != 2'd0) begin
            baseline_delay <= baseline_delay - 2'd1;
            div_previous <= div_sampled;
            window_timer <= 8'd0;
        end else if (window_end) begin
            window_timer <= 8'd0;
            div_previous <= div_sampled;
            if (!lock) begin
                if (window_error != 9'sd0) begin
                    equal_windows <= 2'd0;
                end else if (equal_windows == 2'd3) begin
                    lock <= 1'b1;
                    drift <= 10'sd0;
                end else begin
                    equal_windows <= equal_windows + 2'd1;
                end
            end else if (lost_event) begin
                lock <= 1'b0;
            end else begin
                drift <= drift_next;
            end
        end else begin
            window_timer <= window_timer + 8'd1;
        end
    end

    // TRIM DIVIDER
    // Restoring division of TRIM_GAIN * N + delta / 2 by delta, so the quotient is 8 + code rounded.
    logic        divide_start, divide_busy;
    logic [3:0]  divide_step;
    logic [12:0] divide_quotient;
    logic [12:0] divide_remainder;
    logic [11:0] divisor;
    logic [12:0] dividend;
    logic [13:0] remainder_shifted;

    assign remainder_shifted = {divide_remainder, divide_quotient[12]};

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            divide_busy <= 1'b0;
            divide_step <= 4'd0;
            divide_quotient <= 13'd0;
            divide_remainder <= 13'd0;
        end else if (divide_start) begin
            divide_busy <= 1'b1;
            divide_step <= 4'd0;
            divide_quotient <= dividend;
            divide_remainder <= 13'd0;
        end else if (divide_busy) begin
            if (remainder_shifted >= {2'b00, divisor}) begin
                divide_remainder <= 13'(remainder_shifted - {2'b00, divisor});
                divide_quotient <= {divide_quotient[11:0], 1'b1};
            end else begin
                divide_remainder <= remainder_shifted[12:0];
                divide_quotient <= {divide_quotient[11:0], 1'b0};
            end
            divide_step <= divide_step + 4'd1;
            if (divide_step == 4'd12)
                divide_busy <= 1'b0;
        end
    end

    // SEQUENCER
    typedef enum logic [1:0] {TRIM_START, TRIM_DIVIDE, TRIM_DONE} trim_phase_t;

    logic [7:0]  timer;
    logic [1:0]  search_bit;
    logic [3:0]  band_code;
    logic [3:0]  first_band;
    logic [11:0] first_count;
    logic [11:0] band_count;
    logic [11:0] low_count, high_count;
    logic [5:0]  icp_trim;
    logic        restart_pending;
    logic        descending;            // V_hi counted first, because the loop will lock below V_mid
    logic [1:0]  release_tap;
    trim_phase_t trim_phase;

    logic [7:0]  target;
    logic [11:0] tolerance;
    logic        too_fast;
    logic [11:0] count_error, first_error;
    logic        neighbour_nearer, no_band_found;
    logic [12:0] delta;

    assign target = {n_value, 3'b000};
    assign tolerance = 12'(target) >> TOLERANCE_SHIFT;
    assign too_fast = count_value > 12'(target);
    assign count_error = too_fast ? count_value - 12'(target) : 12'(target) - count_value;
    assign first_error = first_count > 12'(target) ? first_count - 12'(target) : 12'(target) - first_count;
    assign neighbour_nearer = count_error < first_error;
    assign no_band_found = neighbour_nearer ? (band_code == 4'd0 || band_code == 4'd15) && count_error > tolerance
                                            : (first_band == 4'd0 || first_band == 4'd15) && first_error > tolerance;
    assign delta = {1'b0, high_count} - {1'b0, low_count};

    // RELEASE TAP
    // The Kvco counts end at the tap on the side of V_mid where the kept band meets 8N. The loop is released from
    // that tap when the lock point lies nearer to it than to V_mid, and otherwise from V_mid, so C1 starts near the
    // lock point. Over a Kvco window the lock point counts N * KVCO_WINDOW / 4, and the point halfway between V_mid
    // and the end tap (first + 3 * second) / 4.
    logic        kept_too_fast, second_count, near_end;
    logic [13:0] lock_point_4, halfway_4;
    logic [1:0]  end_tap, release_select;

    assign kept_too_fast = neighbour_nearer ? too_fast : first_count > 12'(target);
    assign second_count = descending ? state == LOW_COUNT : state == HIGH_COUNT;
    assign lock_point_4 = 14'(n_value) * 14'(KVCO_WINDOW);
    assign halfway_4 = 14'(descending ? high_count : low_count) + 14'(count_value) * 14'd3;
    assign near_end = descending ? lock_point_4 <= halfway_4 : lock_point_4 >= halfway_4;
    assign end_tap = descending ? SEL_LOW : SEL_HIGH;
    assign release_select = second_count ? (near_end ? end_tap : SEL_MID) : release_tap;
    assign divisor = delta[11:0];
    assign dividend = 13'(TRIM_GAIN * n_value) + {2'b00, delta[11:1]};

    logic calibrating, restartable;
    assign calibrating = state != IDLE && state != CLOSED && state != STANDBY && state != WAKE && state != NO_BAND;
    assign restartable = calibrating && state != BIAS || state == CLOSED || state == NO_BAND;

    always_comb begin
        state_next = state;
        if (start) begin
            state_next = BIAS;
        end else begin
            case (state)
                IDLE:
                    if (released)
                        state_next = BIAS;
                BIAS:
                    if (timer == 8'd0)
                        state_next = SEARCH_SETTLE;
                SEARCH_SETTLE:
                    if (timer == 8'd0) begin
                        if (band_override_enable)
                            state_next = LOW_SETTLE;
                        else
                            state_next = SEARCH_COUNT;
                    end
                SEARCH_COUNT:
                    if (count_ready && search_bit == 2'd0)
                        state_next = NEIGHBOUR_COUNT;
                NEIGHBOUR_COUNT:
                    if (count_ready) begin
                        if (no_band_found)
                            state_next = NO_BAND;
                        else if (kept_too_fast)
                            state_next = HIGH_SETTLE;
                        else
                            state_next = LOW_SETTLE;
                    end
                LOW_SETTLE:
                    if (timer == 8'd0)
                        state_next = LOW_COUNT;
                LOW_COUNT:
                    if (count_ready) begin
                        if (!descending)
                            state_next = HIGH_SETTLE;
                        else if (near_end)
                            state_next = TRIM;
                        else
                            state_next = OVERDRIVE;
                    end
                HIGH_SETTLE:
                    if (timer == 8'd0)
                        state_next = HIGH_COUNT;
                HIGH_COUNT:
                    if (count_ready) begin
                        if (descending)
                            state_next = LOW_SETTLE;
                        else if (near_end)
                            state_next = TRIM;
                        else
                            state_next = OVERDRIVE;
                    end
                OVERDRIVE:
                    if (timer == 8'd0)
                        state_next = TRIM;
                TRIM:
                    if (timer == 8'd0 && trim_phase == TRIM_DONE) begin
                        if (standby_request)
                            state_next = STANDBY;
                        else
                            state_next = CLOSED;
                    end
                CLOSED:
                    if (lost_event)
                        state_next = SEARCH_SETTLE;
                    else if (standby_request)
                        state_next = STANDBY;
                STANDBY:
                    if (!standby_request)
                        state_next = WAKE;
                WAKE:
                    if (timer == 8'd0) begin
                        if (restart_pending)
                            state_next = SEARCH_SETTLE;
                        else
                            state_next = CLOSED;
                    end
                NO_BAND: ;
                default:
                    state_next = IDLE;
            endcase
            // A new N restarts the band search, but a part in standby keeps its codes until it wakes
            if (n_accepted && restartable)
                state_next = SEARCH_SETTLE;
        end
    end

    assign count_abort = start || state_next != state && (state_next == BIAS || state_next == SEARCH_SETTLE);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= 8'd0;
            search_bit <= 2'd3;
            band_code <= 4'd0;
            first_band <= 4'd0;
            first_count <= 12'd0;
            band_count <= 12'd0;
            low_count <= 12'd0;
            high_count <= 12'd0;
            icp_trim <= 6'd0;
            no_band <= 1'b0;
            cal_fail <= 1'b0;
            restart_pending <= 1'b0;
            descending <= 1'b0;
            release_tap <= SEL_MID;
            trim_phase <= TRIM_START;
            count_request <= 1'b0;
            count_window <= 8'd0;
            divide_start <= 1'b0;
        end else begin
            state <= state_next;
            count_request <= 1'b0;
            divide_start <= 1'b0;
            if (timer != 8'd0)
                timer <= timer - 8'd1;
            if (n_accepted && (state == STANDBY || state == WAKE))
                restart_pending <= 1'b1;

            case (state)
                SEARCH_SETTLE:
                    if (state_next == SEARCH_COUNT) begin
                        band_code <= 4'b1000;
                        search_bit <= 2'd3;
                        count_window <= 8'(SEARCH_WINDOW);
                        count_request <= 1'b1;
                    end else if (state_next == LOW_SETTLE) begin
                        band_code <= band_override;
                        descending <= 1'b0;
                    end

                // Binary search: a trial bit stays set while the band counts no more than 8N
                SEARCH_COUNT:
                    if (count_ready && state_next == SEARCH_COUNT) begin
                        band_count <= count_value;
                        search_bit <= search_bit - 2'd1;
                        band_code[search_bit - 2'd1] <= 1'b1;
                        if (too_fast)
                            band_code[search_bit] <= 1'b0;
                        count_request <= 1'b1;
                    end else if (count_ready && state_next == NEIGHBOUR_COUNT) begin
                        // Count the other band of the pair that brackets 8N, so the nearer one can be kept
                        band_count <= count_value;
                        first_band <= band_code;
                        first_count <= count_value;
                        if (too_fast)
                            band_code <= band_code - 4'd1;
                        else if (band_code == 4'd15)
                            band_code <= 4'd14;
                        else
                            band_code <= band_code + 4'd1;
                        count_request <= 1'b1;
                    end

                NEIGHBOUR_COUNT:
                    if (count_ready) begin
                        descending <= kept_too_fast;
                        if (neighbour_nearer) begin
                            band_count <= count_value;
                        end else begin
                            band_code <= first_band;
                            band_count <= first_count;
                        end
                        if (state_next == NO_BAND)
                            no_band <= 1'b1;
                    end

                LOW_SETTLE:
                    if (state_next == LOW_COUNT) begin
                        count_window <= 8'(KVCO_WINDOW);
                        count_request <= 1'b1;
                    end

                LOW_COUNT:
                    if (count_ready) begin
                        low_count <= count_value;
                        release_tap <= release_select;
                    end

                HIGH_SETTLE:
                    if (state_next == HIGH_COUNT) begin
                        count_window <= 8'(KVCO_WINDOW);
                        count_request <= 1'b1;
                    end

                HIGH_COUNT:
                    if (count_ready) begin
                        high_count <= count_value;
                        release_tap <= release_select;
                    end

                // The quotient is 8 + code; a code outside 0 to 63 is saturated and flagged
                TRIM:
                    case (trim_phase)
                        TRIM_START:
                            if (delta[12] || delta == 13'd0) begin
                                icp_trim <= 6'd63;
                                cal_fail <= 1'b1;
                                trim_phase <= TRIM_DONE;
                            end else begin
                                divide_start <= 1'b1;
                                trim_phase <= TRIM_DIVIDE;
                            end
                        TRIM_DIVIDE:
                            if (!divide_start && !divide_busy) begin
                                if (divide_quotient < 13'd8) begin
                                    icp_trim <= 6'd0;
                                    cal_fail <= 1'b1;
                                end else if (divide_quotient > 13'd71) begin
                                    icp_trim <= 6'd63;
                                    cal_fail <= 1'b1;
                                end else begin
                                    icp_trim <= 6'(divide_quotient - 13'd8);
                                end
                                trim_phase <= TRIM_DONE;
                            end
                        default: ;
                    endcase

                default: ;
            endcase

            // ENTRY INTO A STATE
            if (state_next != state || start) begin
                case (state_next)
                    BIAS: begin
                        timer <= 8'(BIAS_CYCLES - 1);
                        no_band <= 1'b0;
                        cal_fail <= 1'b0;
                        restart_pending <= 1'b0;
                    end
                    SEARCH_SETTLE: begin
                        timer <= 8'(SEARCH_SETTLE_CYCLES - 1);
                        no_band <= 1'b0;
                        cal_fail <= 1'b0;
                        restart_pending <= 1'b0;
                    end
                    LOW_SETTLE, HIGH_SETTLE:
                        timer <= 8'(TAP_SETTLE_CYCLES - 1);
                    OVERDRIVE:
                        timer <= 8'(OVERDRIVE_CYCLES - 1);
                    // From the end tap C1 has settled already, so the trim waits only for the division
                    TRIM: begin
                        timer <= state == OVERDRIVE ? 8'(RETURN_CYCLES - 1) : 8'd0;
                        trim_phase <= TRIM_START;
                    end
                    WAKE:
                        timer <= 8'(RING_START_CYCLES - 1);
                    default: ;
                endcase
            end
        end
    end

    // OUTPUTS
    // Every pin is a flop loaded from the next state, so clr, div_rst and pump_en move together on one reference
    // edge and no pin glitches while the state changes.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            pump_en <= 1'b0;
            clr <= 1'b1;
            div_rst <= 1'b1;
            fix4 <= 1'b0;
            sel <= SEL_RELEASED;
            band <= 4'd0;
            icp <= 6'd0;
            nsel <= 3'd4;
        end else begin
            bias_en <= state_next != IDLE;
            ring_en <= state_next != IDLE && state_next != BIAS && state_next != STANDBY;
            pump_en <= state_next == CLOSED;
            clr <= state_next != CLOSED;
            div_rst <= state_next != CLOSED;
            // calforce holds V_mid from the first bias edge, so vf and C1 charge from 0 V while the bias settles.
            // On the way back to V_mid the far tap pulls C1 past most of the half step first.
            case (state_next)
                BIAS: {fix4, sel} <= {1'b0, SEL_MID};
                SEARCH_SETTLE, SEARCH_COUNT, NEIGHBOUR_COUNT: {fix4, sel} <= {1'b1, SEL_MID};
                LOW_SETTLE, LOW_COUNT: {fix4, sel} <= {1'b1, SEL_LOW};
                HIGH_SETTLE, HIGH_COUNT: {fix4, sel} <= {1'b1, SEL_HIGH};
                OVERDRIVE: {fix4, sel} <= {1'b0, descending ? SEL_HIGH : SEL_LOW};
                TRIM: {fix4, sel} <= {1'b0, release_select};
                default: {fix4, sel} <= {1'b0, SEL_RELEASED};
            endcase
            band <= band_code;
            icp <= icp_override_enable ? icp_override : icp_trim;
            nsel <= 3'(n_value - 5'd12);
        end
    end

    // READ PORT
    logic [7:0] band_count_byte, low_count_byte, low_count_top, high_count_byte, high_count_top;

    assign band_count_byte = band_count > 12'd255 ? 8'd255 : band_count[7:0];
    assign low_count_byte = low_count[7:0];
    assign low_count_top = {4'd0, low_count[11:8]};
    assign high_count_byte = high_count[7:0];
    assign high_count_top = {4'd0, high_count[11:8]};

    always_comb begin
        case (reg_address)
            ADDRESS_CONTROL: reg_read_data = {4'd0, icp_override_enable, band_override_enable, standby_request, 1'b0};
            ADDRESS_N: reg_read_data = {3'd0, n_value};
            ADDRESS_BAND_OVERRIDE: reg_read_data = {4'd0, band_override};
            ADDRESS_ICP_OVERRIDE: reg_read_data = {2'd0, icp_override};
            ADDRESS_STATUS: reg_read_data = {1'b0, state == STANDBY, calibrating, bad_n,
                                             cal_fail, no_band, lost, lock};
            ADDRESS_BAND: reg_read_data = {4'd0, band};
            ADDRESS_ICP: reg_read_data = {2'd0, icp};
            ADDRESS_BAND_COUNT: reg_read_data = band_count_byte;
            ADDRESS_LOW_COUNT: reg_read_data = low_count_byte;
            ADDRESS_LOW_COUNT_HIGH: reg_read_data = low_count_top;
            ADDRESS_HIGH_COUNT: reg_read_data = high_count_byte;
            ADDRESS_HIGH_COUNT_HIGH: reg_read_data = high_count_top;
            ADDRESS_STATE: reg_read_data = {4'd0, state};
            default: reg_read_data = 8'd0;
        endcase
    end

endmodule
