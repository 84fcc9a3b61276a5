// Sizing

pub mod check;
pub mod ota;

use crate::pdk::{MosKind, Process};
use crate::spec::{corners, Spec};
use crate::tables::lookup::Table;
use ota::{CornerTables, Sizing};
use std::path::Path;

/// Load the tables of every locked corner.
pub fn load_tables(folder: &Path) -> Result<Vec<CornerTables>, String> {
    corners()
        .into_iter()
        .map(|corner| {
            let load = |kind: MosKind| {
                Table::load(
                    &folder
                        .join(&corner.name)
                        .join(format!("{}.csv", Process::Sg13g2Hv.device(kind).model)),
                )
            };
            Ok(CornerTables {
                name: corner.name.clone(),
                vdd: corner.vdd,
                nmos: load(MosKind::N)?,
                pmos: load(MosKind::P)?,
            })
        })
        .collect()
}

/// Size every OTA of the spec.
pub fn size(spec: &Spec, tables: &[CornerTables]) -> Result<Vec<Sizing>, String> {
    Ok(vec![
        ota::size("ota1", &spec.ota1, tables)?,
        ota::size("ota2", &spec.ota2, tables)?,
    ])
}
