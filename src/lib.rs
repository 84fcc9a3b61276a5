// skold: sizing and layout of capacitance-to-digital front ends

pub mod cli;
pub mod layout;
pub mod netlist;
pub mod pdk;
pub mod spec;
pub mod views;
