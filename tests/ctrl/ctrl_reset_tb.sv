// ----------------------------------------------------------------------------
// ctrl_reset_tb.sv  pigota_ctrl outputs after reset and start-up
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real    PERIOD  = 50.0;
    localparam integer STARTUP = 162;   // two synchroniser clocks, then the 160-clock count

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
    integer wrong_outputs   = 0;
    integer released_edges  = 0;
    bit     quiet           = 1'b0;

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

    // ---- clocks since release ----

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1)
            released_edges = 0;
        else if (clk === 1'b1)
            released_edges = released_edges + 1;
    end

    // ---- samples ----

    // READY must be low in reset and for the whole start-up count, requests
    // or not. With no request since release it must rise exactly at the end.
    function automatic bit wrong();
        if (rst_n !== 1'b1)
            wrong = {bias_fast, cc_slow, ready} !== 3'b010;
        else if (released_edges < STARTUP)
            wrong = ready !== 1'b0;
        else
            wrong = quiet && ready !== 1'b1;
    endfunction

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
            if (wrong()) begin
                wrong_outputs = wrong_outputs + 1;
                if (wrong_outputs <= 12)
                    $display("wrong output at %0t, %0d clocks after release: (%b,%b) ready %b",
                             $time, released_edges, bias_fast, cc_slow, ready);
            end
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

        // release with mode settled, no request
        mode = 1'b0;
        sample(2);
        quiet = 1'b1;
        rst_n = 1'b1;
        sample(STARTUP + 8);

        // request fast mode
        quiet = 1'b0;
        mode  = 1'b1;
        sample(16);

        // reset in fast mode, MODE low from reset
        rst_n = 1'b0;
        sample(2);
        mode = 1'b0;
        sample(2);
        quiet = 1'b1;
        rst_n = 1'b1;
        sample(STARTUP + 8);

        // reset in fast mode, MODE kept high
        quiet = 1'b0;
        mode  = 1'b1;
        sample(16);
        rst_n = 1'b0;
        sample(2);
        rst_n = 1'b1;
        sample(STARTUP + 8);

        $display("ctrl_reset_tb summary: samples = %0d unknown_outputs = %0d wrong_outputs = %0d",
                 samples, unknown_outputs, wrong_outputs);
        $finish;
    end

endmodule
