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

endmodule
