// Reset test of kobus_slice: every output bit must be 0 or 1 after reset, with the strobe idle.
`timescale 1ps / 1ps

module tb_reset;

    logic         word_clk, byte_clk, rst = 1'b1;
    logic [15:0]  reg_read_data;
    logic         trained, failed, window_done, update_request, rx_valid;
    logic [255:0] rx_data;
    logic [143:0] tx_bytes;
    logic [3:0]   drive_enable;
    logic [5:0]   vref_code;
    logic [7:0]   delay_code;
    logic [8:0]   delay_even;
    logic [7:0]   delay_odd;
    logic [15:0]  delay_legs;
    logic         divider_reset;

    kobus_slice dut (
        .word_clk, .byte_clk, .rst, .reg_address(5'd0), .reg_write_data(16'd0), .reg_write(1'b0),
        .reg_read_data, .trained, .failed, .window_done, .update_request, .update_grant(1'b0),
        .tx_data(256'd0), .rx_data, .rx_valid, .tx_bytes,
        .drive_enable, .vref_code, .delay_code, .delay_even, .delay_odd, .delay_legs, .divider_reset,
        .even_clk(1'b0), .odd_clk(1'b0),
        .even_groups(72'd0), .odd_groups(72'd0), .strobe_active(1'b0)
    );

    initial forever begin
        word_clk = 1'b1;
        #4000 word_clk = 1'b0;
        #4000;
    end

    initial forever begin
        byte_clk = 1'b1;
        #2000 byte_clk = 1'b0;
        #2000;
    end

    function automatic int unknown(input logic [255:0] value, input int width);
        int n = 0;
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) n++;
        return n;
    endfunction

    int total = 0;

    task automatic check(input string name, input logic [255:0] value, input int width);
        int n = unknown(value, width);
        if (n > 0) $display("# unknown: %s has %0d unknown bits", name, n);
        total += n;
    endtask

    initial begin
        repeat (4) @(posedge word_clk);
        #1 rst = 1'b0;
        repeat (2) @(posedge word_clk);
        #1;
        check("reg_read_data", 256'(reg_read_data), 16);
        check("trained", 256'(trained), 1);
        check("failed", 256'(failed), 1);
        check("window_done", 256'(window_done), 1);
        check("update_request", 256'(update_request), 1);
        check("rx_valid", 256'(rx_valid), 1);
        check("rx_data", rx_data, 256);
        check("tx_bytes", 256'(tx_bytes), 144);
        check("drive_enable", 256'(drive_enable), 4);
        check("vref_code", 256'(vref_code), 6);
        check("delay_code", 256'(delay_code), 8);
        check("delay_even", 256'(delay_even), 9);
        check("delay_odd", 256'(delay_odd), 8);
        check("delay_legs", 256'(delay_legs), 16);
        check("divider_reset", 256'(divider_reset), 1);
        $display("unknown_outputs = %0d", total);
        $display("checked_outputs = %0d", 16 + 1 + 1 + 1 + 1 + 1 + 256 + 144 + 4 + 6 + 8 + 9 + 8 + 16 + 1);
        $finish;
    end

endmodule
