// The even and odd demux groups of one pin, each written on its own ck4 clock in the strobe
// domain, to a 16-bit word at 125 MHz. Each clock writes a 4-bit group into an 8-entry ring, so
// the ring holds 64 serial bits with the even slicer's bits at even positions. The rings write on
// the falling edge of their ck4, half a period after the demux launched the group on the rising
// edge, so the clock tree's latency and the demux's clock-to-output have room both ways. The word
// clock reads 16 bits from a trained bit position straight into the output register; the position
// moves on 16 bits each word, so bit parity, byte pairing and the read point are one number.
module rx_gearbox (
    input  logic        even_clk,
    input  logic        odd_clk,
    input  logic        divider_reset,
    input  logic [3:0]  even,
    input  logic [3:0]  odd,
    input  logic        word_clk,
    input  logic [1:0]  word_phase,
    input  logic [5:0]  position,
    output logic [63:0] ring,
    output logic [2:0]  write_gray,
    output logic [15:0] word
);

    logic [3:0] even_ring [8];
    logic [3:0] odd_ring [8];
    logic [2:0] even_pointer, odd_pointer;

    // write side, one ring per demux clock; both clocks are held low with the dividers
    always_ff @(negedge even_clk or posedge divider_reset)
        if (divider_reset) begin
            even_pointer <= '0;
            for (int i = 0; i < 8; i++) even_ring[i] <= '0;
        end else begin
            even_ring[even_pointer] <= even;
            even_pointer <= even_pointer + 3'd1;
        end

    // the even write pointer in Gray code, for a synchroniser in the word domain
    always_ff @(negedge even_clk or posedge divider_reset)
        if (divider_reset) write_gray <= '0;
        else write_gray <= (even_pointer + 3'd1) ^ ((even_pointer + 3'd1) >> 1);

    always_ff @(negedge odd_clk or posedge divider_reset)
        if (divider_reset) begin
            odd_pointer <= '0;
            for (int i = 0; i < 8; i++) odd_ring[i] <= '0;
        end else begin
            odd_ring[odd_pointer] <= odd;
            odd_pointer <= odd_pointer + 3'd1;
        end

    for (genvar i = 0; i < 8; i++) begin : entry
        for (genvar j = 0; j < 4; j++) begin : bit_pair
            assign ring[8 * i + 2 * j] = even_ring[i][j];
            assign ring[8 * i + 2 * j + 1] = odd_ring[i][j];
        end
    end

    // Read side. The entries read were written at least one ck4 period earlier once the
    // position is trained, so this crossing is timed by the alignment, not by the flow.
    logic [2:0] entry0, entry1, entry2;

    assign entry0 = {word_phase, 1'b0} + position[5:3];
    assign entry1 = entry0 + 3'd1;
    assign entry2 = entry0 + 3'd2;

    always_ff @(posedge word_clk) begin
        logic [23:0] three_entries;
        three_entries = {ring[{entry2, 3'd0} +: 8], ring[{entry1, 3'd0} +: 8], ring[{entry0, 3'd0} +: 8]};
        word <= three_entries[{2'd0, position[2:0]} +: 16];
    end

endmodule
