// The bytes kobus_slice sends to its serialisers once training has loaded the generators.
`timescale 1ps / 1ps

module tb_pattern;

    logic         word_clk, byte_clk, rst = 1'b1, reg_write = 1'b0;
    logic [4:0]   reg_address = '0;
    logic [15:0]  reg_write_data = '0;
    logic [15:0]  reg_read_data;
    logic         trained, failed, window_done;
    logic [255:0] rx_data;
    logic [143:0] tx_bytes;
    logic [3:0]   drive_enable;
    logic [5:0]   vref_code;
    logic [7:0]   delay_code;
    logic         divider_reset;
    string        result_path;

    kobus_slice dut (
        .word_clk, .byte_clk, .rst, .reg_address, .reg_write_data, .reg_write, .reg_read_data, .trained, .failed,
        .window_done, .update_request(), .update_grant(1'b0), .tx_data(256'd0), .rx_data, .rx_valid(), .tx_bytes, .drive_enable, .vref_code, .delay_code,
        .divider_reset, .even_clk(1'b0), .odd_clk(1'b0), .even_groups(72'd0), .odd_groups(72'd0),
        .strobe_active(1'b0)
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

    initial begin
        int f;
        if (!$value$plusargs("result=%s", result_path)) begin
            $display("error: result must be given");
            $finish;
        end
        f = $fopen(result_path, "w");
        repeat (4) @(posedge word_clk);
        #1 rst = 1'b0;
        @(negedge word_clk);
        reg_write = 1'b1;
        reg_write_data = 16'd1;
        @(negedge word_clk);
        reg_write = 1'b0;
        repeat (4) @(posedge word_clk);
        repeat (64) begin
            @(posedge byte_clk);
            $fdisplay(f, "%h", tx_bytes);
        end
        $fdisplay(f, "end");
        $fclose(f);
        $finish;
    end

endmodule
