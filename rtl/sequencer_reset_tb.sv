// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int CASES = 36;
    localparam int OUTPUT_BITS = 11;

    logic             clk = 1'b0;
    logic             clock_gate [CASES];
    logic             rst_n = 1'b1;
    logic             start [CASES];
    logic             en [CASES];
    logic             dec [CASES];
    logic [OUTPUT_BITS-1:0] outputs [CASES];

    int unknown_outputs = 0;

    // Cases: start and dec each 0, 1 or unknown, en 0 or 1, clock running or stopped
    // en is never left unknown, because lna_en follows the pin by design.
    for (genvar index = 0; index < CASES; index++) begin : dut
        localparam int START_CODE = index % 3;
        localparam int DEC_CODE = (index / 3) % 3;
        localparam int EN_LEVEL = (index / 9) % 2;
        localparam int CLOCK_RUNS = (index / 18) % 2;

        logic       lna_en;
        logic       running;
        logic       drive;
        logic       pass;
        logic       done;
        logic [5:0] count;

        initial begin
            start[index] = (START_CODE == 2) ? 1'bx : 1'(START_CODE);
            dec[index] = (DEC_CODE == 2) ? 1'bx : 1'(DEC_CODE);
            en[index] = 1'(EN_LEVEL);
            clock_gate[index] = 1'(CLOCK_RUNS);
        end

        sequencer core (
            .clk    (clk & clock_gate[index]),
            .rst_n  (rst_n),
            .start  (start[index]),
            .en     (en[index]),
            .dec    (dec[index]),
            .lna_en (lna_en),
            .running(running),
            .drive  (drive),
            .pass   (pass),
            .done   (done),
            .count  (count)
        );

        assign outputs[index] = {lna_en, running, drive, pass, done, count};
    end

    always #5 clk = ~clk;

    // Count unknown output bits of one case
    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        int total = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz)
                total++;
        return total;
    endfunction

    function automatic string level(input logic value);
        return (value === 1'bx) ? "x" : (value === 1'b1) ? "1" : "0";
    endfunction

    // Check every case, or only those with a known start
    // After release, an unknown start is left out: the RTL reads an unknown
    // condition as false, so a known result there would prove nothing.
    task automatic check(input string phase, input bit known_start_only);
        int phase_total = 0;
        for (int index = 0; index < CASES; index++) begin
            int bits;
            if (known_start_only && start[index] === 1'bx)
                continue;
            bits = unknown_bits(outputs[index]);
            if (bits != 0)
                $display("FAIL %s: start=%s dec=%s en=%s clock %s, outputs %b",
                         phase, level(start[index]), level(dec[index]), level(en[index]),
                         clock_gate[index] ? "running" : "stopped", outputs[index]);
            phase_total += bits;
        end
        $display("reset: %s, %0d unknown output bits", phase, phase_total);
        unknown_outputs += phase_total;
    endtask

    initial begin
        // Start from the unknown power-up state
        #22;
        $display("reset: %0d cases start unknown, outputs of case 0 %b", CASES, outputs[0]);

        // Assert reset between clock edges
        rst_n = 1'b0;
        #1;
        check("reset asserted, 1 ns", 1'b0);

        #30;
        check("reset held, 3 clocks", 1'b0);

        // Release between edges and let the synchroniser run
        #10.5 rst_n = 1'b1;
        #1;
        check("reset released, 1 ns", 1'b1);

        #80;
        check("reset released, 8 clocks", 1'b1);

        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "reset: unknown outputs after reset");
        $finish;
    end

endmodule
