// Replay of one pin's transistor demux outputs through rx_gearbox, rx_align and the PRBS7 checker,
// with the word clock at the lane's own word edges. Words are aligned as after training and then
// checked against the generator's word of exactly 4 word clocks earlier.
`timescale 1ps / 1ps

module tb_replay;

    localparam int MAX_EVENTS = 4096;
    localparam int MAX_WORDS = 1024;
    localparam int EARLY_EDGES = 4;
    localparam longint HALF_PERIOD = 2000;

    string events_path, edges_path, result_path;

    logic        word_clk = 1'b0, rst = 1'b1, divider_reset = 1'b0;
    logic        even_clk = 1'b0, odd_clk = 1'b0;
    logic [3:0]  even = '0, odd = '0;
    logic [1:0]  word_phase = '0;
    logic [5:0]  position = '0;
    logic [63:0] ring;
    logic [2:0]  write_gray;
    logic [15:0] word, gen_word, expected_next;
    logic        load = 1'b0, locked = 1'b0, clear = 1'b0, count = 1'b0, align_start = 1'b0;
    logic [8:0]  errors, transitions;
    logic        saw_one, saw_zero, align_busy, align_found;
    logic [5:0]  align_position;

    rx_gearbox receive (
        .even_clk, .odd_clk, .divider_reset, .even, .odd, .word_clk, .word_phase, .position, .ring, .write_gray,
        .word
    );

    rx_align align (
        .clk(word_clk), .rst, .start(align_start), .ring, .word_phase, .expected(expected_next),
        .busy(align_busy), .found(align_found), .position(align_position)
    );

    prbs7 #(.OFFSET(0), .NEXT_WORD(1'b1)) pattern (
        .clk(word_clk), .rst, .seed(7'h7f), .load, .gen_word, .expected_next, .rx_word(word), .source_tx(1'b0),
        .locked, .clear, .count, .errors, .transitions, .saw_one, .saw_zero
    );

    // events and word edges
    longint event_time [MAX_EVENTS];
    int     event_phase [MAX_EVENTS];
    logic [3:0] event_bits [MAX_EVENTS];
    longint edge_time [MAX_WORDS + EARLY_EDGES + 2];
    int     events = 0, edges = 0;

    // time of the last write of each ring entry, per phase
    longint even_written [8];
    longint odd_written [8];

    always @(negedge even_clk) even_written[receive.even_pointer] = longint'($realtime);
    always @(negedge odd_clk) odd_written[receive.odd_pointer] = longint'($realtime);

    // called just after a word edge, so the phase counter has already moved on
    function automatic longint read_slack();
        longint newest = 0;
        int first_entry = (2 * int'(word_phase - 2'd1) + int'(position[5:3])) % 8;
        int bit_first = int'(position[2:0]);
        for (int k = 0; k < 3; k++) begin
            int entry = (first_entry + k) % 8;
            if (8 * k + 7 >= bit_first && 8 * k <= bit_first + 15) begin
                if (even_written[entry] > newest) newest = even_written[entry];
                if (odd_written[entry] > newest) newest = odd_written[entry];
            end
        end
        return longint'($realtime) - 1 - newest;
    endfunction

    initial begin : run
        int f, status, result;
        longint t;
        int phase, b0, b1, b2, b3;
        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("edges=%s", edges_path)
            || !$value$plusargs("result=%s", result_path)) begin
            $display("error: events, edges and result must be given");
            $finish;
        end
        f = $fopen(events_path, "r");
        if (f == 0) begin
            $display("error: cannot open %s", events_path);
            $finish;
        end
        while (events < MAX_EVENTS && $fscanf(f, "%d %d %d %d %d %d", t, phase, b0, b1, b2, b3) == 6) begin
            event_time[events] = t;
            event_phase[events] = phase;
            event_bits[events] = {b3[0], b2[0], b1[0], b0[0]};
            events++;
        end
        $fclose(f);
        f = $fopen(edges_path, "r");
        if (f == 0) begin
            $display("error: cannot open %s", edges_path);
            $finish;
        end
        while (edges < MAX_WORDS && $fscanf(f, "%d", t) == 1) begin
            edge_time[edges + EARLY_EDGES] = t;
            edges++;
        end
        $fclose(f);
        if (events == 0 || edges < 8) begin
            $display("error: %0d events and %0d word edges are too few", events, edges);
            $finish;
        end
        for (int k = EARLY_EDGES - 1; k >= 0; k--) edge_time[k] = edge_time[k + 1] - 8000;
        for (int k = 0; k < 2; k++) edge_time[edges + EARLY_EDGES + k] = edge_time[edges + EARLY_EDGES + k - 1] + 8000;
        for (int i = 0; i < 8; i++) begin
            even_written[i] = 0;
            odd_written[i] = 0;
        end
        result = $fopen(result_path, "w");
        #1 divider_reset = 1'b1;

        fork
            // Demux groups. Each event is a falling ck4 edge, which writes the group that the demux
            // put out 100 ps after the rising edge half a period before.
            begin
                longint rise;
                for (int i = 0; i < events; i++) begin
                    rise = event_time[i] - HALF_PERIOD;
                    if (rise > longint'($realtime)) #(rise - longint'($realtime));
                    divider_reset = 1'b0;
                    if (event_phase[i] == 0) begin
                        even_clk = 1'b1;
                        even <= #100 event_bits[i];
                        even_clk <= #(HALF_PERIOD) 1'b0;
                    end else begin
                        odd_clk = 1'b1;
                        odd <= #100 event_bits[i];
                        odd_clk <= #(HALF_PERIOD) 1'b0;
                    end
                end
            end

            // word clock: reset, generator load, aligner, then words checked at the fixed latency
            begin
                int m;
                for (int k = 0; k < edges + EARLY_EDGES + 2; k++) begin
                    m = k - EARLY_EDGES;
                    if (edge_time[k] > longint'($realtime)) #(edge_time[k] - longint'($realtime));
                    word_clk = 1'b1;
                    word_phase <= word_phase + 2'd1;
                    rst <= m < -2;
                    load <= m == -2;
                    align_start <= m == -1;
                    if (align_found && !locked) begin
                        position <= align_position;
                        locked <= 1'b1;
                        clear <= 1'b1;
                        $fdisplay(result, "aligned %0d %0d", m, align_position);
                    end else clear <= 1'b0;
                    count <= locked;
                    #1;
                    if (locked && !clear && m < edges)
                        $fdisplay(result, "word %0d %0d %0d", m, word, read_slack());
                    #3999 word_clk = 1'b0;
                end
            end
        join
        #1000;
        $fdisplay(result, "align_busy %0d", align_busy);
        $fdisplay(result, "checker_errors %0d", errors);
        $fdisplay(result, "end");
        $fclose(result);
        $finish;
    end

endmodule
