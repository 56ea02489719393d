// dbi_ac's encoder on random and worst-case bytes: the pins, read back by the testbench's own
// inversion, must give the data, and no bit-time may toggle more than 4 of the 8 pins and the
// DBI pin, across word boundaries too. The decoder is tested through the slice's pins by the
// mission cases of the logic bench.
`timescale 1ps / 1ps

module tb_dbi;

    logic         clk = 1'b0, rst = 1'b1;
    logic [127:0] data = '0, encoded, decoded;
    logic [15:0]  dbi;

    logic [7:0]   wire_last;

    dbi_ac coder (
        .clk, .rst, .enable(1'b1), .data, .encoded, .dbi, .wire_last, .wire_last_dbi(dbi[15]),
        .received(encoded), .received_dbi(dbi), .decoded
    );

    for (genvar p = 0; p < 8; p++) begin : last_bit
        assign wire_last[p] = encoded[16 * p + 15];
    end

    always #4000 clk = ~clk;

    int words = 0, mismatches = 0, worst = 0, over = 0;
    logic [8:0] last_sent = '0;

    function automatic logic [8:0] sent_at(input int t);
        logic [8:0] v;
        for (int p = 0; p < 8; p++) v[p] = encoded[16 * p + t];
        v[8] = dbi[t];
        return v;
    endfunction

    task automatic apply(input logic [127:0] value);
        @(negedge clk);
        data = value;
        #1;
        for (int t = 0; t < 16; t++)
            for (int p = 0; p < 8; p++)
                if ((encoded[16 * p + t] ^ dbi[t]) !== data[16 * p + t]) begin
                    mismatches++;
                    t = 16;
                    break;
                end
        for (int t = 0; t < 16; t++) begin
            logic [8:0] now = sent_at(t);
            int n = $countones(now ^ last_sent);
            if (n > worst) worst = n;
            if (n > 4) over++;
            last_sent = now;
        end
        words++;
    endtask

    // byte lane value with every pin at bit-time t given by the 16-bit pattern of byte values
    function automatic logic [127:0] from_bytes(input logic [127:0] bytes);
        logic [127:0] v;
        for (int t = 0; t < 16; t++)
            for (int p = 0; p < 8; p++) v[16 * p + t] = bytes[8 * t + p];
        return v;
    endfunction

    initial begin
        int seed;
        logic [127:0] bytes;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        repeat (2) @(posedge clk);
        rst = 1'b0;
        @(posedge clk);
        last_sent = '0;

        // worst cases: all pins toggling, five toggling, four toggling, alternating patterns
        for (int k = 0; k < 16; k++) bytes[8 * k +: 8] = k % 2 ? 8'hff : 8'h00;
        repeat (4) apply(from_bytes(bytes));
        for (int k = 0; k < 16; k++) bytes[8 * k +: 8] = k % 2 ? 8'h1f : 8'h00;
        repeat (4) apply(from_bytes(bytes));
        for (int k = 0; k < 16; k++) bytes[8 * k +: 8] = k % 2 ? 8'h0f : 8'h00;
        repeat (4) apply(from_bytes(bytes));
        for (int k = 0; k < 16; k++) bytes[8 * k +: 8] = k % 2 ? 8'haa : 8'h55;
        repeat (4) apply(from_bytes(bytes));
        for (int k = 0; k < 16; k++) bytes[8 * k +: 8] = 8'(k * 8'h11);
        repeat (4) apply(from_bytes(bytes));

        // random bytes
        repeat (2000) begin
            logic [127:0] v;
            for (int i = 0; i < 4; i++) v[32 * i +: 32] = $urandom(seed);
            seed = seed + 1;
            apply(v);
        end

        $display("dbi_words = %0d", words);
        $display("dbi_mismatches = %0d", mismatches);
        $display("dbi_max_transitions = %0d", worst);
        $display("dbi_over_limit = %0d", over);
        $finish;
    end

endmodule
