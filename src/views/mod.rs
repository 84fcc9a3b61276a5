// Written views

pub mod gds;
pub mod lef;
