// Gemsaf calibration logic, d_cosim wrapper
//
// ngspice's d_cosim sees one input vector and one output vector. It maps
// the first node of each bracketed node list to the vector's MSB, so with
// the bit order below the node lists read in the port order of gemsaf_cal:
//
//   inputs  [clk rst_n band1 band0 comp]
//   outputs [code5 .. code0 half band_sel3 .. band_sel0 trim5 .. trim0
//            zero cal step comp_en done]
//
// Icarus needs the timescale to turn ngspice time into simulation time.

`timescale 1ns / 1ps

module gemsaf_cal_cosim (
    input  logic [4:0]  inputs,
    output logic [21:0] outputs
);

    gemsaf_cal logic_core (
        .clk      (inputs[4]),
        .rst_n    (inputs[3]),
        .band     (inputs[2:1]),
        .comp     (inputs[0]),
        .code     (outputs[21:16]),
        .half     (outputs[15]),
        .band_sel (outputs[14:11]),
        .trim     (outputs[10:5]),
        .zero     (outputs[4]),
        .cal      (outputs[3]),
        .step     (outputs[2]),
        .comp_en  (outputs[1]),
        .done     (outputs[0])
    );

    // Progress lines
    // A bench passes the lines that begin with "logic:" on to its output while ngspice runs, so
    // each is flushed at once. Each trial is reported when its step falls, the edge at which the
    // logic samples comp, with the code under trial and comp as sampled.
    integer trial = 0;

    always @(posedge inputs[3]) begin
        $display("logic: %.3f us: reset released, band %0d, offset trim starts", $realtime / 1000.0, inputs[2:1]);
        $fflush();
    end

    // The last trim decision lands one edge after zero falls.
    always @(negedge outputs[4]) begin
        if (inputs[3]) begin
            @(posedge inputs[4]);
            #1;
            $display("logic: %.3f us: offset trim done, trim %0d, search starts at code %0d", $realtime / 1000.0,
                     outputs[10:5], outputs[21:16]);
            $fflush();
        end
    end

    always @(negedge outputs[2]) begin
        if (inputs[3]) begin
            trial = trial + 1;
            $display("logic: %.3f us: trial %0d of 6, code %0d, comp %0d", $realtime / 1000.0, trial, outputs[21:16],
                     inputs[0]);
            $fflush();
        end
    end

    always @(posedge outputs[0]) begin
        $display("logic: %.3f us: DONE, code %0d, half %0d, trim %0d", $realtime / 1000.0, outputs[21:16], outputs[15],
                 outputs[10:5]);
        $fflush();
    end

endmodule
