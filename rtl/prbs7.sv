// PRBS7 generator and checker for one pin. The generator sends x^7 + x^6 + 1 from the seed
// register advanced by OFFSET bits, 16 bits a word, bit 0 first on the wire. The checker counts
// errors and transitions over a window, either self-synchronised on the received stream (free,
// while the delay sweeps and the alignment is unknown) or against the generator's own word of
// exactly 4 word clocks earlier (locked, after alignment).
module prbs7 #(
    parameter int OFFSET = 0,
    parameter bit NEXT_WORD = 1'b0
) (
    input  logic        clk,
    input  logic        rst,
    input  logic [6:0]  seed,
    input  logic        load,
    output logic [15:0] gen_word,
    output logic [15:0] expected_next,
    input  logic [15:0] rx_word,
    input  logic        source_tx,
    input  logic        locked,
    input  logic        clear,
    input  logic        count,
    output logic [8:0]  errors,
    output logic [8:0]  transitions,
    output logic        saw_one,
    output logic        saw_zero
);

    // Loads are linear in the seed, so each is a constant matrix (row i holds the seed bits
    // whose parity gives state bit i). A state h holds the last 7 bits sent, h[6] the newest.
    function automatic logic [6:0] step(input logic [6:0] s);
        return {s[5:0], s[5] ^ s[6]};
    endfunction

    function automatic logic [48:0] load_matrix(input int bits);
        logic [48:0] rows = '0;
        for (int j = 0; j < 7; j++) begin
            logic [6:0] s = 7'(1 << j);
            for (int i = 0; i < bits; i++) s = step(s);
            for (int i = 0; i < 7; i++) rows[7 * (6 - i) + j] = s[i];
        end
        return rows;
    endfunction

    // The checker takes the received word a clock late: the word it holds after clock m is word
    // m-5 while the generator already holds word m+1, so the checker's own generator runs 96 bits
    // behind, which is 31 bits on in a period of 127. The aligner's word is one word later still.
    localparam int LAG = 31;
    localparam logic [48:0] GENERATOR_LOAD = load_matrix(OFFSET % 127);
    localparam logic [48:0] CHECKER_LOAD = load_matrix((OFFSET + LAG) % 127);

    logic [6:0] generator_seeded, checker_seeded;

    for (genvar i = 0; i < 7; i++) begin : load_bit
        assign generator_seeded[i] = ^(GENERATOR_LOAD[7 * i +: 7] & seed);
        assign checker_seeded[i] = ^(CHECKER_LOAD[7 * i +: 7] & seed);
    end

    // 16 bits of b(n) = b(n-6) xor b(n-7) from the last 7, in chunks of six so that no net
    // depends on itself
    logic [6:0]  generator_state, checker_state;
    logic [5:0]  generator_a, generator_b, checker_a, checker_b;
    logic [3:0]  generator_c, checker_c;
    logic [15:0] expected_now;

    assign generator_a = generator_state[6:1] ^ generator_state[5:0];
    assign generator_b = generator_a ^ {generator_a[4:0], generator_state[6]};
    assign generator_c = generator_b[3:0] ^ {generator_b[2:0], generator_a[5]};
    assign gen_word = {generator_c, generator_b, generator_a};

    assign checker_a = checker_state[6:1] ^ checker_state[5:0];
    assign checker_b = checker_a ^ {checker_a[4:0], checker_state[6]};
    assign checker_c = checker_b[3:0] ^ {checker_b[2:0], checker_a[5]};
    assign expected_now = {checker_c, checker_b, checker_a};

    // two words on, for the aligner of one pin only
    if (NEXT_WORD) begin : next_word
        logic [5:0]  one_a, one_b, two_a, two_b;
        logic [3:0]  one_c, two_c;
        logic [15:9] one;
        assign one_a = expected_now[15:10] ^ expected_now[14:9];
        assign one_b = one_a ^ {one_a[4:0], expected_now[15]};
        assign one_c = one_b[3:0] ^ {one_b[2:0], one_a[5]};
        assign one = {one_c, one_b[5:3]};
        assign two_a = one[15:10] ^ one[14:9];
        assign two_b = two_a ^ {two_a[4:0], one[15]};
        assign two_c = two_b[3:0] ^ {two_b[2:0], two_a[5]};
        assign expected_next = {two_c, two_b, two_a};
    end else begin : no_next_word
        assign expected_next = '0;
    end

    always_ff @(posedge clk)
        if (rst || load) begin
            generator_state <= generator_seeded;
            checker_state <= checker_seeded;
        end else begin
            generator_state <= gen_word[15:9];
            checker_state <= expected_now[15:9];
        end

    // checker, one register stage on its input that only moves during a window
    logic [15:0] checked, held, error_bits, toggles;
    logic [6:0]  previous;
    logic [22:0] stream;
    logic        clear_late, count_late;

    assign checked = source_tx ? gen_word : rx_word;
    assign stream = {held, previous};
    assign toggles = stream[22:7] ^ stream[21:6];
    assign error_bits = locked ? held ^ expected_now : stream[22:7] ^ stream[16:1] ^ stream[15:0];

    logic [9:0] error_sum, toggle_sum;
    assign error_sum = {1'b0, errors} + 10'($countones(error_bits));
    assign toggle_sum = {1'b0, transitions} + 10'($countones(toggles));

    always_ff @(posedge clk) begin
        clear_late <= clear;
        count_late <= count;
        if (clear || count) begin
            held <= checked;
            previous <= held[15:9];
        end
        if (rst || clear_late) begin
            errors <= '0;
            transitions <= '0;
            saw_one <= 1'b0;
            saw_zero <= 1'b0;
        end else if (count_late) begin
            errors <= error_sum[9] ? 9'h1ff : error_sum[8:0];
            transitions <= toggle_sum[9] ? 9'h1ff : toggle_sum[8:0];
            saw_one <= saw_one | (|held);
            saw_zero <= saw_zero | ~(&held);
        end
    end

endmodule
