// Sequencer for d_cosim

`timescale 1ps / 1ps

// ngspice maps the first node of a d_cosim vector to the most significant bit.
module sequencer_cosim (
    input  wire [4:0] pins_in,
    output wire [9:0] pins_out
);

    logic      boot = 1'b1;
    wire       reset_n;
    wire       lna_en;
    wire       running;
    wire       drive;
    wire       pass;
    wire       done;
    wire [5:0] count;

    // Give a reset held low from time zero a falling edge
    // The language leaves open whether ngspice's time-zero inputs arrive
    // before the flops first wait on rst_n, so the reset could be missed.
    // A reset that is high at time zero is left alone and the state stays
    // unknown, as in silicon.
    initial #1 boot = 1'b0;

    assign reset_n = pins_in[3] | boot;

    sequencer core (
        .clk   (pins_in[4]),
        .rst_n (reset_n),
        .start (pins_in[2]),
        .en    (pins_in[1]),
        .dec   (pins_in[0]),
        .lna_en(lna_en),
        .running(running),
        .drive (drive),
        .pass  (pass),
        .done  (done),
        .count (count)
    );

    // The analog wrapper rebuilds lna_en from running and drive in kit cells,
    // so the core's own lna_en is only for the logic bench.
    assign pins_out = {running, drive, pass, done, count};

endmodule
