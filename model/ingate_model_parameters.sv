// ingate model parameters
`timescale 1ns / 1ps

// The values file is found through -I, so that each corner's fit can supply its own.
package ingate_model_parameters;
`include "ingate_model_values.svh"
endpackage
