// skold: sizing and layout of capacitance-to-digital front ends

pub mod cli;
pub mod layout;
pub mod netlist;
pub mod pdk;
pub mod sim;
pub mod size;
pub mod spec;
pub mod tables;
pub mod views;
