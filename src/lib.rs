// skold: sizing and layout of capacitance-to-digital front ends

/// Print a line, and go on quietly when the reader has gone (skold size | head).
macro_rules! say {
    ($($text:tt)*) => {{
        use std::io::Write;
        let _ = writeln!(std::io::stdout(), $($text)*);
    }};
}
pub(crate) use say;

pub mod cli;
pub mod layout;
pub mod netlist;
pub mod pdk;
pub mod sim;
pub mod size;
pub mod spec;
pub mod tables;
pub mod views;
