// Gemsaf calibration logic reset test
//
// One instance of gemsaf_cal per band runs from power-up with RST_N floating. Each instance is
// reset at power-up, again in the middle of the trim and again in the middle of the search, and
// after its last release runs to DONE. From each reset assertion until the next one (or until
// DONE plus four cycles) every output is sampled one nanosecond after the assertion, after every
// clock edge and at the release; an output bit that is X or Z at any of these samples counts once
// for that assertion. The test prints unknown_outputs, the total of these counts, and no figure
// when a search did not reach DONE.

`timescale 1ns / 1ps

module reset_test;

    localparam real CLOCK_NS = 62.5;
    localparam int OUTPUT_BITS = 27;
    localparam int ASSERTIONS = 3;

    // Cycles after a release
    // mid-trim and mid-search assertions, and DONE, as the timing table of gemsaf_cal gives them
    function automatic int trim_cycles(int band);
        case (band)
            0: return 530;
            1: return 82;
            default: return 26;
        endcase
    endfunction

    function automatic int search_cycles(int band);
        case (band)
            0: return 1200;
            1: return 260;
            2: return 130;
            default: return 70;
        endcase
    endfunction

    function automatic int done_cycles(int band);
        case (band)
            0: return 2532;
            1: return 508;
            2: return 255;
            default: return 99;
        endcase
    endfunction

    logic clk = 1'b0;
    always #(CLOCK_NS / 2) clk = ~clk;

    logic       rst_n [4];
    logic       comp  [4];
    logic [OUTPUT_BITS-1:0] outputs [4];

    // One instance per band
    for (genvar band = 0; band < 4; band++) begin : dut
        gemsaf_cal logic_core (
            .clk      (clk),
            .rst_n    (rst_n[band]),
            .band     (band[1:0]),
            .comp     (comp[band]),
            .code     (outputs[band][26:21]),
            .half     (outputs[band][20]),
            .band_sel (outputs[band][19:16]),
            .trim     (outputs[band][15:10]),
            .zero     (outputs[band][9]),
            .cal      (outputs[band][8]),
            .step     (outputs[band][7]),
            .comp_en  (outputs[band][6]),
            .done     (outputs[band][5])
        );
        assign outputs[band][4:0] = '0;
    end

    // Comparator stand-in
    // A fixed-seed LFSR drives comp on falling edges, so that every decision is exercised.
    logic [15:0] lfsr [4];
    initial for (int band = 0; band < 4; band++) lfsr[band] = 16'hace1 + 16'(band);
    always @(negedge clk) begin
        for (int band = 0; band < 4; band++) begin
            lfsr[band] = {lfsr[band][14:0], lfsr[band][15] ^ lfsr[band][13] ^ lfsr[band][12] ^ lfsr[band][10]};
            comp[band] = lfsr[band][0];
        end
    end

    // Unknown output bits
    // seen[band][k] marks the output bits found unknown since assertion k.
    logic [OUTPUT_BITS-1:0] seen [4][ASSERTIONS];
    int assertion [4];
    bit watching [4];
    bit broken = 1'b0;

    task automatic sample(int band);
        if (watching[band]) begin
            for (int bit_index = 5; bit_index < OUTPUT_BITS; bit_index++) begin
                if (outputs[band][bit_index] === 1'bx || outputs[band][bit_index] === 1'bz) begin
                    seen[band][assertion[band]][bit_index] = 1'b1;
                end
            end
        end
    endtask

    always @(posedge clk) begin
        #1;
        for (int band = 0; band < 4; band++) sample(band);
    end

    // Assert between clock edges, hold three cycles, release between edges
    task automatic pulse_reset(int band);
        @(posedge clk);
        #(CLOCK_NS / 4);
        rst_n[band] = 1'b0;
        watching[band] = 1'b1;
        #1 sample(band);
        repeat (3) @(posedge clk);
        #(CLOCK_NS / 2);
        rst_n[band] = 1'b1;
        #1 sample(band);
    endtask

    task automatic run_band(int band);
        rst_n[band] = 1'bz;
        #(CLOCK_NS * 2);

        // power-up
        assertion[band] = 0;
        pulse_reset(band);
        repeat (trim_cycles(band)) @(posedge clk);

        // mid-trim
        assertion[band] = 1;
        pulse_reset(band);
        repeat (search_cycles(band)) @(posedge clk);

        // mid-search, then on to DONE
        assertion[band] = 2;
        pulse_reset(band);
        repeat (done_cycles(band) + 4) @(posedge clk);
        if (outputs[band][5] !== 1'b1) begin
            $display("reset_test: error: band %0d: DONE is %b %0d cycles after the release", band, outputs[band][5],
                     done_cycles(band) + 4);
            broken = 1'b1;
        end
        watching[band] = 1'b0;
    endtask

    int unknown_outputs;

    initial begin
        for (int band = 0; band < 4; band++) begin
            rst_n[band] = 1'bz;
            comp[band] = 1'b0;
            watching[band] = 1'b0;
            for (int k = 0; k < ASSERTIONS; k++) seen[band][k] = '0;
        end

        fork
            run_band(0);
            run_band(1);
            run_band(2);
            run_band(3);
        join

        unknown_outputs = 0;
        for (int band = 0; band < 4; band++) begin
            for (int k = 0; k < ASSERTIONS; k++) begin
                $display("reset_test: band %0d, assertion %0d: unknown output bits %b", band, k, seen[band][k][26:5]);
                unknown_outputs += $countones(seen[band][k]);
            end
        end
        // A test whose searches never finished prints no figure.
        if (broken) begin
            $display("reset_test: error: a search did not reach DONE");
        end else begin
            $display("reset_test: finished");
            $display("unknown_outputs = %0d", unknown_outputs);
        end
        $finish;
    end

endmodule
