// Training and re-centring sequencer. For each drive strength from the minimum-strength register
// up, it checks the strobe, sweeps the delay in steps of 8 at mid Vref, searches Vref at the best
// point, finds the earliest complete passing run at that Vref, in finer steps where the closed
// region between eyes is narrow, and rechecks Vref at its centre; the weakest strength whose run
// keeps 0.2 UI each side is written and the word aligned for a latency of 4 word clocks. After
// training the slice carries mission words, or PRBS windows that are judged for a slip; every
// RECENTRE_INTERVAL words it requests a pause, and only once the controller grants it does it probe
// both edges, move the delay one code and retrain if the new code fails.
module train_seq #(
    parameter int DELAY_GUARD = 8,
    parameter int VREF_GUARD = 20,
    parameter int WINDOW_WORDS = 16,
    parameter int STROBE_WAIT = 64,
    parameter int DIVIDER_HOLD = 4,
    parameter int RING_FILL = 12
) (
    input  logic        clk,
    input  logic        rst,

    // control
    input  logic        start,
    input  logic [2:0]  min_strength,
    input  logic        recentre_enable,
    input  logic [15:0] recentre_interval,
    input  logic        traffic_prbs,
    input  logic [15:0] drift_budget,
    input  logic [15:0] timeout,
    input  logic        strobe_active,

    // pause for re-centring, requested and granted
    output logic        update_request,
    input  logic        update_grant,

    // checkers, summed over the pins
    input  logic [15:0] window_errors,
    input  logic        window_low_transitions,
    input  logic        window_dead_low,
    input  logic        window_dead_high,
    output logic        window_clear,
    output logic        window_count,
    output logic        window_done,
    output logic        source_tx,
    output logic        locked,
    output logic        load_generators,

    // alignment
    output logic        align_start,
    input  logic        align_busy,
    input  logic        align_found,
    input  logic [5:0]  align_position,
    input  logic [5:0]  free_position,
    output logic [5:0]  read_position,

    // to the analog side
    output logic [2:0]  strength,
    output logic [5:0]  vref_code,
    output logic [7:0]  delay_code,
    input  logic        delay_arrived,
    output logic        divider_reset,

    // status
    output logic        busy,
    output logic        trained,
    output logic        mission,
    output logic        unchecked,
    output logic [15:0] unchecked_words,
    output logic        failed,
    output logic [3:0]  failure,
    output logic        slip,
    output logic [7:0]  centre,
    output logic [7:0]  run_first,
    output logic [7:0]  run_last,
    output logic [5:0]  vref_first,
    output logic [5:0]  vref_last,
    output logic [8:0]  codes_per_ui,
    output logic [3:0]  unusable,
    output logic [3:0]  narrow,
    output logic [31:0] cycles,
    output logic [7:0]  retrains,
    output logic [15:0] recentres,
    output logic [15:0] traffic_errors
);

    // failure codes
    localparam logic [3:0] FAIL_NO_STROBE = 4'd1;
    localparam logic [3:0] FAIL_STUCK_LOW = 4'd2;
    localparam logic [3:0] FAIL_STUCK_HIGH = 4'd3;
    localparam logic [3:0] FAIL_SEED = 4'd4;
    localparam logic [3:0] FAIL_NO_PASS = 4'd5;
    localparam logic [3:0] FAIL_MARGIN = 4'd6;
    localparam logic [3:0] FAIL_ALIGN = 4'd7;
    localparam logic [3:0] FAIL_TIMEOUT = 4'd8;

    typedef enum logic [5:0] {
        IDLE, SEED_LOAD, SEED_JUDGE, STRENGTH_START, STROBE_WAIT_STATE, COARSE_STEP, COARSE_JUDGE,
        VREF_CHECK, VREF_DOWN_COARSE, VREF_DOWN_FINE, VREF_UP_COARSE, VREF_UP_FINE, VREF_DONE, FINE_START, FINE_COARSE, FINE_PLAN, FINE_LEAD,
        FINE_TRAIL, FINE_LIKE, EDGE_START, EDGE_LOW, EDGE_HIGH, SEEK_STEP, JUDGE, NEXT_STRENGTH,
        FINAL_SETTLE, FINAL_HOLD, FINAL_FILL, ALIGN_START, ALIGN_WAIT, VERIFY,
        TRAFFIC_CLEAR, TRAFFIC_COUNT, TRAFFIC_LAST, TRAFFIC_SUM, TRAFFIC_JUDGE, PROBE_STEP, PROBE_MOVE, PROBE_VERIFY,
        MEASURE_GUARD, MEASURE_WINDOW, MEASURE_LAST, MEASURE_SUM, MEASURE_END, FAILED_STATE,
        EDGE_LOW_OUT, EDGE_HIGH_OUT, MISSION, TRAFFIC_GUARD
    } state_t;

    state_t state, after_measure, after_vref, after_seek;

    // measurement
    logic [4:0]  guard, window_left;
    logic        measured_pass, measured_dead_low, measured_dead_high;
    logic        settle_check;
    logic [5:0]  settled_vref;
    logic [2:0]  settled_strength;

    // strength loop
    logic        strobe_seen, complete_run_seen;
    logic [6:0]  wait_count;
    logic        coarse_any;
    logic [4:0]  coarse_index;
    logic        dead_low_all, dead_high_all;
    logic        vref_ok;

    // fine search
    logic        previous_pass;
    logic        seek_up, seek_want, seek_found;
    logic [4:0]  seek_left;

    // Runs of the second sweep, followed as the results come in: the earliest run that touches
    // neither end of the scan, the start of the run after it and the end of the run before, each
    // the code of a sweep point. The sweep steps by stride codes.
    logic [7:0]  open_start, run_start, run_end, next_start, previous_end;
    logic        open_run, run_found, next_found, previous_found;
    logic [3:0]  stride;

    // re-centring
    logic [7:0]  offset_low, offset_high;
    logic        probe_high, low_pass;
    logic [15:0] interval_count;
    logic        carrying, granted;

    // best coarse point: middle of the longest run of passing coarse codes, earliest first
    logic [4:0]  length, best_length, best_end;
    logic [7:0]  best_coarse;
    logic [4:0]  best_middle;

    assign best_middle = best_end - ((best_length - 5'd1) >> 1);
    assign best_coarse = {best_middle, 3'd0};

    // the stored edge being probed, and whether it lies inside the delay range
    logic [9:0]  probe_code_wide;
    logic        probe_in_range;

    assign probe_code_wide = probe_high ? {2'b0, centre} + {2'b0, offset_high} : {2'b0, centre} - {2'b0, offset_low};
    assign probe_in_range = probe_code_wide <= 10'd255;

    assign window_clear = (state == MEASURE_GUARD && guard == 5'd1) || state == TRAFFIC_CLEAR;
    assign window_count = state == MEASURE_WINDOW || state == TRAFFIC_COUNT;
    assign window_done = state == MEASURE_END;
    assign align_start = state == ALIGN_START;
    assign busy = state != IDLE && state != FAILED_STATE && !trained;

    // Words count towards the interval and the drift budget while the slice carries words, mission
    // or PRBS; a word presented while the pause is both requested and granted is not taken.
    assign carrying = trained && (state == MISSION || state == TRAFFIC_GUARD || state == TRAFFIC_CLEAR
                                  || state == TRAFFIC_COUNT || state == TRAFFIC_LAST || state == TRAFFIC_SUM
                                  || state == TRAFFIC_JUDGE);
    assign granted = update_request && update_grant && recentre_enable;
    assign mission = state == MISSION && !(update_request && update_grant);
    assign unchecked = trained && unchecked_words > drift_budget;

    logic [1:0] strength_index;
    assign strength_index = 2'(strength - 3'd1);

    logic [2:0] first_strength;
    assign first_strength = min_strength == 3'd0 ? 3'd1 : (min_strength > 3'd4 ? 3'd4 : min_strength);

    logic window_pass;
    assign window_pass = window_errors == 16'd0 && !window_low_transitions;

    // margins of the run in codes, against 0.2 UI each side
    logic [7:0] judged_centre;
    logic [10:0] margin_low_x5, margin_high_x5;
    assign judged_centre = 8'(({1'b0, run_first} + {1'b0, run_last}) >> 1);
    assign margin_low_x5 = 11'd5 * {3'd0, judged_centre - run_first};
    assign margin_high_x5 = 11'd5 * {3'd0, run_last - judged_centre};

    task automatic measure(input state_t next);
        after_measure <= next;
        guard <= 5'(DELAY_GUARD);
        settle_check <= 1'b1;
        state <= MEASURE_GUARD;
    endtask

    task automatic seek(input logic [7:0] from, input logic up, input logic want, input logic [4:0] limit,
                        input state_t next);
        delay_code <= from;
        seek_up <= up;
        seek_want <= want;
        seek_left <= limit;
        after_seek <= next;
        measure(SEEK_STEP);
    endtask

    // the upward half of the Vref search, from the highest code known to pass
    task automatic vref_upwards(input logic [5:0] highest);
        if (highest == 6'd63) state <= VREF_DONE;
        else begin
            vref_code <= highest <= 6'd59 ? highest + 6'd4 : 6'd63;
            measure(VREF_UP_COARSE);
        end
    endtask

    task automatic set_vref(input logic [5:0] code);
        vref_code <= code;
    endtask

    task automatic fail(input logic [3:0] code);
        failure <= code;
        failed <= 1'b1;
        state <= FAILED_STATE;
    endtask

    // a slip found after training: retrain at once, trained low until it ends
    task automatic retrain();
        slip <= 1'b1;
        trained <= 1'b0;
        update_request <= 1'b0;
        if (retrains != 8'hff) retrains <= retrains + 8'd1;
        cycles <= '0;
        state <= SEED_LOAD;
    endtask

    // the second sweep at the present Vref, from code 0 in steps of step codes
    task automatic sweep(input logic [3:0] step);
        stride <= step;
        open_run <= 1'b0;
        run_found <= 1'b0;
        next_found <= 1'b0;
        previous_found <= 1'b0;
        previous_pass <= 1'b0;
        delay_code <= '0;
        measure(FINE_COARSE);
    endtask

    task automatic start_probes();
        probe_high <= 1'b0;
        low_pass <= 1'b0;
        state <= PROBE_STEP;
    endtask

    always_ff @(posedge clk)
        if (rst) begin
            state <= IDLE;
            after_measure <= IDLE;
            after_vref <= IDLE;
            guard <= '0;
            window_left <= '0;
            measured_pass <= 1'b0;
            measured_dead_low <= 1'b0;
            measured_dead_high <= 1'b0;
            settle_check <= 1'b0;
            settled_vref <= 6'd32;
            settled_strength <= 3'd1;
            strobe_seen <= 1'b0;
            complete_run_seen <= 1'b0;
            wait_count <= '0;
            coarse_any <= 1'b0;
            length <= '0;
            best_length <= '0;
            best_end <= '0;
            coarse_index <= '0;
            dead_low_all <= 1'b0;
            dead_high_all <= 1'b0;
            vref_ok <= 1'b0;
            open_run <= 1'b0;
            open_start <= '0;
            stride <= 4'd8;
            run_found <= 1'b0;
            run_start <= '0;
            run_end <= '0;
            next_found <= 1'b0;
            next_start <= '0;
            previous_found <= 1'b0;
            previous_end <= '0;
            previous_pass <= 1'b0;
            seek_up <= 1'b0;
            seek_want <= 1'b0;
            seek_found <= 1'b0;
            seek_left <= '0;
            after_seek <= IDLE;
            centre <= '0;
            offset_low <= '0;
            offset_high <= '0;
            probe_high <= 1'b0;
            low_pass <= 1'b0;
            interval_count <= '0;
            unchecked_words <= '0;
            update_request <= 1'b0;
            source_tx <= 1'b0;
            locked <= 1'b0;
            load_generators <= 1'b0;
            read_position <= '0;
            strength <= 3'd1;
            vref_code <= 6'd32;
            delay_code <= '0;
            divider_reset <= 1'b1;
            trained <= 1'b0;
            failed <= 1'b0;
            failure <= '0;
            slip <= 1'b0;
            run_first <= '0;
            run_last <= '0;
            vref_first <= '0;
            vref_last <= '0;
            codes_per_ui <= '0;
            unusable <= '0;
            narrow <= '0;
            cycles <= '0;
            retrains <= '0;
            recentres <= '0;
            traffic_errors <= '0;
        end else begin
            load_generators <= 1'b0;
            if (busy) cycles <= cycles + 32'd1;

            // words since the last re-centring and since the codes were last checked
            if (carrying) begin
                if (interval_count != 16'hffff) interval_count <= interval_count + 16'd1;
                if (unchecked_words != 16'hffff) unchecked_words <= unchecked_words + 16'd1;
                if (recentre_enable && recentre_interval != 16'd0 && interval_count >= recentre_interval)
                    update_request <= 1'b1;
                else if (!recentre_enable) update_request <= 1'b0;
            end

            if (busy && cycles >= {10'd0, timeout, 6'd0}) fail(FAIL_TIMEOUT);
            else if (start && (state == IDLE || state == FAILED_STATE || trained)) begin
                // training from the top, also after a slip
                trained <= 1'b0;
                update_request <= 1'b0;
                slip <= 1'b0;
                failed <= 1'b0;
                failure <= '0;
                cycles <= '0;
                state <= SEED_LOAD;
            end else case (state)
                IDLE, FAILED_STATE: ;

                // the generators must toggle, else a zero seed would pass every check
                SEED_LOAD: begin
                    divider_reset <= 1'b1;
                    locked <= 1'b0;
                    source_tx <= 1'b1;
                    load_generators <= 1'b1;
                    unusable <= '0;
                    narrow <= '0;
                    strobe_seen <= 1'b0;
                    complete_run_seen <= 1'b0;
                    strength <= first_strength;
                    set_vref(6'd32);
                    delay_code <= '0;
                    measure(SEED_JUDGE);
                end
                SEED_JUDGE: begin
                    source_tx <= 1'b0;
                    divider_reset <= 1'b0;
                    if (!measured_pass) fail(FAIL_SEED);
                    else begin
                        wait_count <= '0;
                        state <= STRENGTH_START;
                    end
                end

                // one strength: strobe, then the coarse sweep at mid Vref
                STRENGTH_START: begin
                    set_vref(6'd32);
                    delay_code <= '0;
                    wait_count <= '0;
                    state <= STROBE_WAIT_STATE;
                end
                STROBE_WAIT_STATE: begin
                    wait_count <= wait_count + 7'd1;
                    if (strobe_active) begin
                        strobe_seen <= 1'b1;
                        coarse_index <= '0;
                        coarse_any <= 1'b0;
            length <= '0;
            best_length <= '0;
            best_end <= '0;
                        dead_low_all <= 1'b1;
                        dead_high_all <= 1'b1;
                        measure(COARSE_STEP);
                    end else if (int'(wait_count) == STROBE_WAIT - 1) begin
                        unusable[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end
                end
                COARSE_STEP: begin
                    begin
                        logic [4:0] grown;
                        grown = measured_pass ? length + 5'd1 : 5'd0;
                        length <= grown;
                        if (grown > best_length) begin
                            best_length <= grown;
                            best_end <= coarse_index;
                        end
                        if (measured_pass) coarse_any <= 1'b1;
                    end
                    dead_low_all <= dead_low_all & measured_dead_low;
                    dead_high_all <= dead_high_all & measured_dead_high;
                    if (coarse_index == 5'd31) state <= COARSE_JUDGE;
                    else begin
                        coarse_index <= coarse_index + 5'd1;
                        delay_code <= {coarse_index + 5'd1, 3'd0};
                        measure(COARSE_STEP);
                    end
                end
                COARSE_JUDGE: begin
                    if (dead_low_all) fail(FAIL_STUCK_LOW);
                    else if (dead_high_all) fail(FAIL_STUCK_HIGH);
                    else if (!coarse_any) begin
                        unusable[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end else begin
                        delay_code <= best_coarse;
                        after_vref <= FINE_START;
                        measure(VREF_CHECK);
                    end
                end

                // Vref search at the present delay: the passing range around the present code, in
                // steps of 4 outwards until a code fails, then back one code at a time
                VREF_CHECK: begin
                    vref_first <= vref_code;
                    vref_last <= vref_code;
                    if (!measured_pass) begin
                        vref_ok <= 1'b0;
                        state <= after_vref;
                    end else if (vref_code == 6'd0) vref_upwards(vref_code);
                    else begin
                        set_vref(vref_code >= 6'd4 ? vref_code - 6'd4 : 6'd0);
                        measure(VREF_DOWN_COARSE);
                    end
                end
                VREF_DOWN_COARSE:
                    if (measured_pass) begin
                        vref_first <= vref_code;
                        if (vref_code == 6'd0) vref_upwards(vref_last);
                        else begin
                            set_vref(vref_code >= 6'd4 ? vref_code - 6'd4 : 6'd0);
                            measure(VREF_DOWN_COARSE);
                        end
                    end else if (vref_code + 6'd1 == vref_first) vref_upwards(vref_last);
                    else begin
                        set_vref(vref_code + 6'd1);
                        measure(VREF_DOWN_FINE);
                    end
                VREF_DOWN_FINE:
                    if (measured_pass) begin
                        vref_first <= vref_code;
                        vref_upwards(vref_last);
                    end else if (vref_code + 6'd1 == vref_first) vref_upwards(vref_last);
                    else begin
                        set_vref(vref_code + 6'd1);
                        measure(VREF_DOWN_FINE);
                    end
                VREF_UP_COARSE:
                    if (measured_pass) begin
                        vref_last <= vref_code;
                        if (vref_code == 6'd63) state <= VREF_DONE;
                        else begin
                            set_vref(vref_code <= 6'd59 ? vref_code + 6'd4 : 6'd63);
                            measure(VREF_UP_COARSE);
                        end
                    end else if (vref_code - 6'd1 == vref_last) state <= VREF_DONE;
                    else begin
                        set_vref(vref_code - 6'd1);
                        measure(VREF_UP_FINE);
                    end
                VREF_UP_FINE:
                    if (measured_pass) begin
                        vref_last <= vref_code;
                        state <= VREF_DONE;
                    end else if (vref_code - 6'd1 == vref_last) state <= VREF_DONE;
                    else begin
                        set_vref(vref_code - 6'd1);
                        measure(VREF_UP_FINE);
                    end
                VREF_DONE: begin
                    set_vref(6'(({1'b0, vref_first} + {1'b0, vref_last}) >> 1));
                    vref_ok <= 1'b1;
                    state <= after_vref;
                end

                // Second sweep at the searched Vref, then each edge found code by code. A closed region
                // between eyes narrower than the step can fall between two points and merge two runs, so
                // the sweep is repeated in finer steps until its earliest complete run is bounded by a
                // closed region at least two steps wide. The line's mean step over two or more codes
                // changes by less than 1.5 to 1 along the line, so no region is then missed.
                FINE_START:
                    if (!vref_ok) begin
                        unusable[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end else sweep(4'd8);
                FINE_COARSE: begin
                    logic [8:0] following;
                    following = {1'b0, delay_code} + {5'd0, stride};
                    previous_pass <= measured_pass;
                    if (measured_pass && !previous_pass && delay_code != 8'd0) begin
                        if (!run_found && !open_run) begin
                            open_run <= 1'b1;
                            open_start <= delay_code;
                        end else if (run_found && !next_found) begin
                            next_found <= 1'b1;
                            next_start <= delay_code;
                        end
                    end
                    if (!measured_pass && previous_pass && !run_found) begin
                        if (open_run) begin
                            run_found <= 1'b1;
                            run_start <= open_start;
                            run_end <= delay_code - {4'd0, stride};
                            open_run <= 1'b0;
                        end else begin
                            previous_found <= 1'b1;
                            previous_end <= delay_code - {4'd0, stride};
                        end
                    end
                    if (following > 9'd255) state <= FINE_PLAN;
                    else begin
                        delay_code <= following[7:0];
                        measure(FINE_COARSE);
                    end
                end
                FINE_PLAN:
                    if (!run_found || !(next_found || previous_found)) begin
                        if (stride != 4'd1) sweep(stride >> 1);
                        else begin
                            unusable[strength_index] <= 1'b1;
                            state <= NEXT_STRENGTH;
                        end
                    end else seek(run_start - {4'd0, stride} + 8'd1, 1'b1, 1'b1, {1'b0, stride - 4'd1}, FINE_LEAD);
                FINE_LEAD: begin
                    run_first <= seek_found ? delay_code : run_start;
                    seek(run_end + 8'd1, 1'b1, 1'b0, {1'b0, stride - 4'd1}, FINE_TRAIL);
                end
                FINE_TRAIL: begin
                    run_last <= seek_found ? delay_code - 8'd1 : run_end + {4'd0, stride} - 8'd1;
                    if (next_found) seek(next_start - {4'd0, stride} + 8'd1, 1'b1, 1'b1, {1'b0, stride - 4'd1}, FINE_LIKE);
                    else seek(previous_end + 8'd1, 1'b1, 1'b0, {1'b0, stride - 4'd1}, FINE_LIKE);
                end
                FINE_LIKE: begin
                    logic [7:0] like, closed;
                    if (next_found) begin
                        like = seek_found ? delay_code : next_start;
                        closed = like - run_last - 8'd1;
                        codes_per_ui <= {1'b0, like - run_first};
                    end else begin
                        like = seek_found ? delay_code - 8'd1 : previous_end + {4'd0, stride} - 8'd1;
                        closed = run_first - like - 8'd1;
                        codes_per_ui <= {1'b0, run_last - like};
                    end
                    if (stride != 4'd1 && {1'b0, closed} < {4'd0, stride, 1'b0}) sweep(closed < 8'd2 ? 4'd1 : closed[4:1]);
                    else begin
                        complete_run_seen <= 1'b1;
                        centre <= 8'(({1'b0, run_first} + {1'b0, run_last}) >> 1);
                        delay_code <= 8'(({1'b0, run_first} + {1'b0, run_last}) >> 1);
                        after_vref <= EDGE_START;
                        measure(VREF_CHECK);
                    end
                end

                // Edges of the run again at the rechecked Vref. The run may have widened, so each
                // walk goes outward from the code just outside the old edge until a code fails, and
                // then back to the first code that passes. A start further out could lie beyond a
                // narrow closed region, inside the next run.
                EDGE_START:
                    if (!vref_ok) begin
                        narrow[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end else seek(run_first - 8'd1, 1'b0, 1'b0, 5'd31, EDGE_LOW_OUT);
                EDGE_LOW_OUT:
                    if (!seek_found) begin
                        narrow[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end else seek(delay_code + 8'd1, 1'b1, 1'b1, 5'd31, EDGE_LOW);
                EDGE_LOW:
                    if (!seek_found) begin
                        narrow[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end else begin
                        run_first <= delay_code;
                        seek(run_last + 8'd1, 1'b1, 1'b0, 5'd31, EDGE_HIGH_OUT);
                    end
                EDGE_HIGH_OUT:
                    if (!seek_found) begin
                        narrow[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end else seek(delay_code - 8'd1, 1'b0, 1'b1, 5'd31, EDGE_HIGH);
                EDGE_HIGH:
                    if (!seek_found) begin
                        narrow[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end else begin
                        run_last <= delay_code;
                        state <= JUDGE;
                    end

                // a bounded walk for the first code whose result is seek_want
                SEEK_STEP:
                    if (measured_pass == seek_want) begin
                        seek_found <= 1'b1;
                        state <= after_seek;
                    end else if (seek_left == 5'd0 || (seek_up && delay_code == 8'd255)
                                 || (!seek_up && delay_code == 8'd0)) begin
                        seek_found <= 1'b0;
                        state <= after_seek;
                    end else begin
                        seek_left <= seek_left - 5'd1;
                        delay_code <= seek_up ? delay_code + 8'd1 : delay_code - 8'd1;
                        measure(SEEK_STEP);
                    end

                JUDGE: begin
                    centre <= judged_centre;
                    delay_code <= judged_centre;
                    offset_low <= judged_centre - run_first;
                    offset_high <= run_last - judged_centre;
                    if ({1'b0, margin_low_x5} >= {3'd0, codes_per_ui} && {1'b0, margin_high_x5} >= {3'd0, codes_per_ui}) begin
                        wait_count <= '0;
                        state <= FINAL_SETTLE;
                    end else begin
                        narrow[strength_index] <= 1'b1;
                        state <= NEXT_STRENGTH;
                    end
                end
                NEXT_STRENGTH:
                    if (strength == 3'd4) begin
                        if (!strobe_seen) fail(FAIL_NO_STROBE);
                        else if (complete_run_seen) fail(FAIL_MARGIN);
                        else fail(FAIL_NO_PASS);
                    end else begin
                        strength <= strength + 3'd1;
                        state <= STRENGTH_START;
                    end

                // last code write, divider reset, alignment
                FINAL_SETTLE: if (delay_arrived) begin
                    wait_count <= wait_count + 7'd1;
                    if (int'(wait_count) == VREF_GUARD - 1) begin
                        wait_count <= '0;
                        divider_reset <= 1'b1;
                        state <= FINAL_HOLD;
                    end
                end
                FINAL_HOLD: begin
                    wait_count <= wait_count + 7'd1;
                    if (int'(wait_count) == DIVIDER_HOLD - 1) begin
                        wait_count <= '0;
                        divider_reset <= 1'b0;
                        state <= FINAL_FILL;
                    end
                end
                FINAL_FILL: begin
                    wait_count <= wait_count + 7'd1;
                    if (int'(wait_count) == RING_FILL - 1) state <= ALIGN_START;
                end
                ALIGN_START: state <= ALIGN_WAIT;
                ALIGN_WAIT:
                    if (!align_busy) begin
                        if (!align_found) fail(FAIL_ALIGN);
                        else begin
                            read_position <= align_position;
                            locked <= 1'b1;
                            measure(VERIFY);
                        end
                    end
                VERIFY:
                    if (!measured_pass) fail(FAIL_ALIGN);
                    else begin
                        trained <= 1'b1;
                        interval_count <= '0;
                        unchecked_words <= '0;
                        if (traffic_prbs) state <= TRAFFIC_CLEAR;
                        else state <= MISSION;
                    end

                // Mission words, which no checker can judge: only a granted probe finds a slip.
                MISSION:
                    if (granted) start_probes();
                    else if (traffic_prbs) begin
                        wait_count <= '0;
                        state <= TRAFFIC_GUARD;
                    end

                // PRBS traffic, each window judged for a slip; the first words after mission
                // data are still mission words at the checkers
                TRAFFIC_GUARD: begin
                    wait_count <= wait_count + 7'd1;
                    if (int'(wait_count) == DELAY_GUARD - 1) state <= TRAFFIC_CLEAR;
                end
                TRAFFIC_CLEAR: begin
                    window_left <= 5'(WINDOW_WORDS - 1);
                    state <= TRAFFIC_COUNT;
                end
                TRAFFIC_COUNT: begin
                    window_left <= window_left - 5'd1;
                    if (window_left == 5'd0) state <= TRAFFIC_LAST;
                end
                TRAFFIC_JUDGE:
                    if (window_errors != 16'd0 || window_low_transitions) begin
                        traffic_errors <= (traffic_errors > 16'hffff - window_errors) ? 16'hffff
                                                                                   : traffic_errors + window_errors;
                        retrain();
                    end else begin
                        unchecked_words <= '0;
                        if (granted) start_probes();
                        else if (!traffic_prbs) state <= MISSION;
                        else state <= TRAFFIC_CLEAR;
                    end

                // Re-centring, granted: one probe at each stored edge with PRBS sent. A shifted run fails
                // one edge and still passes the other, which sets the move. Probes beside the edges would
                // only tell how far a widened run reaches, and a wider run costs no margin.
                PROBE_STEP:
                    if (probe_in_range) begin
                        delay_code <= probe_code_wide[7:0];
                        measure(PROBE_MOVE);
                    end else begin
                        measured_pass <= 1'b0;
                        state <= PROBE_MOVE;
                    end
                PROBE_MOVE:
                    if (!probe_high) begin
                        low_pass <= measured_pass;
                        probe_high <= 1'b1;
                        state <= PROBE_STEP;
                    end else begin
                        logic [7:0] moved;
                        moved = centre;
                        if (measured_pass && !low_pass && centre != 8'd255) moved = centre + 8'd1;
                        if (low_pass && !measured_pass && centre != 8'd0) moved = centre - 8'd1;
                        // near an end of the range, cross to the like point of the next UI's run
                        if ({1'b0, moved} < {1'b0, offset_low} + 9'd2
                            && {1'b0, moved} + codes_per_ui + {1'b0, offset_high} + 9'd2 <= 9'd255) begin
                            moved = moved + codes_per_ui[7:0];
                            read_position <= read_position - 6'd1;
                        end else if ({1'b0, moved} + {1'b0, offset_high} + 9'd2 > 9'd255
                                     && {1'b0, moved} >= codes_per_ui + {1'b0, offset_low} + 9'd2) begin
                            moved = moved - codes_per_ui[7:0];
                            read_position <= read_position + 6'd1;
                        end
                        centre <= moved;
                        delay_code <= moved;
                        recentres <= recentres + 16'd1;
                        measure(PROBE_VERIFY);
                    end
                PROBE_VERIFY:
                    if (!measured_pass) retrain();
                    else begin
                        update_request <= 1'b0;
                        interval_count <= '0;
                        unchecked_words <= '0;
                        if (traffic_prbs) state <= TRAFFIC_CLEAR;
                        else state <= MISSION;
                    end

                // one measurement window after a guard
                // a new Vref code or strength is given the DAC's settling time before counting
                // and the guard starts once the delay line has stepped to its new code
                MEASURE_GUARD: if (delay_arrived) begin
                    settle_check <= 1'b0;
                    if (settle_check && !locked) read_position <= free_position;
                    settled_vref <= vref_code;
                    settled_strength <= strength;
                    if (settle_check && (vref_code != settled_vref || strength != settled_strength))
                        guard <= 5'(VREF_GUARD - 1);
                    else guard <= guard - 5'd1;
                    if (guard == 5'd1 && !(settle_check && (vref_code != settled_vref || strength != settled_strength))) begin
                        window_left <= 5'(WINDOW_WORDS - 1);
                        state <= MEASURE_WINDOW;
                    end
                end
                MEASURE_WINDOW: begin
                    window_left <= window_left - 5'd1;
                    if (window_left == 5'd0) state <= MEASURE_LAST;
                end
                // the checkers take one word to count the last word and the sum one more
                MEASURE_LAST: state <= MEASURE_SUM;
                MEASURE_SUM: state <= MEASURE_END;
                TRAFFIC_LAST: state <= TRAFFIC_SUM;
                TRAFFIC_SUM: state <= TRAFFIC_JUDGE;
                MEASURE_END: begin
                    measured_pass <= window_pass;
                    measured_dead_low <= window_dead_low;
                    measured_dead_high <= window_dead_high;
                    state <= after_measure;
                end

                default: state <= IDLE;
            endcase
        end

endmodule
