// ----------------------------------------------------------------------------
// ctrl_reset_tb.sv  pigota_ctrl outputs known after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD = 50.0;

    // every input starts unknown, and so does every register of the design
    logic clk;
    logic rst_n;
    logic mode;
    logic bias_fast;
    logic cc_slow;
    logic ready;
    logic clock_on = 1'b0;

    integer samples         = 0;
    integer unknown_outputs = 0;

    pigota_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .mode      (mode),
        .bias_fast (bias_fast),
        .cc_slow   (cc_slow),
        .ready     (ready)
    );

    always begin
        wait (clock_on);
        #(PERIOD / 2.0) clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
    end

    task automatic sample(input integer count);
        integer index;

        for (index = 0; index < count; index = index + 1) begin
            #(PERIOD);
            samples = samples + 1;
            if ($isunknown(bias_fast)) unknown_outputs = unknown_outputs + 1;
            if ($isunknown(cc_slow))   unknown_outputs = unknown_outputs + 1;
            if ($isunknown(ready))     unknown_outputs = unknown_outputs + 1;
            if ($isunknown({bias_fast, cc_slow, ready}) && unknown_outputs <= 12)
                $display("unknown output at %0t: (%b,%b) ready %b",
                         $time, bias_fast, cc_slow, ready);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with the clock and mode still unknown
        #(PERIOD * 2);
        rst_n = 1'b0;
        sample(2);

        // clock running, mode still unknown, reset held
        clock_on = 1'b1;
        #(PERIOD * 0.3);
        sample(4);

        // release with mode settled, then request fast mode
        mode = 1'b0;
        sample(2);
        rst_n = 1'b1;
        sample(12);
        mode = 1'b1;
        sample(16);

        $display("ctrl_reset_tb summary: samples = %0d unknown_outputs = %0d",
                 samples, unknown_outputs);
        $finish;
    end

endmodule
