// ============================================================================
// sweep.rs : one ngspice session over every device geometry
// ============================================================================

use crate::bench::Context;
use crate::devices::{vectors, axis_points, check_no_rescue, grid, model_types, polarity, table_folder, table_text, write_table, Filling, Geometry, Grid, Header, FINS, OPTIONS};
use crate::engine::Runner;
use crate::ngspice::check_errors;
use crate::templates::{fill, template};
use anyhow::{Context as _, Result};
use std::collections::HashMap;
use std::fmt::Write as _;
use std::fs;
use std::path::PathBuf;

pub struct SweepDeck {
    pub text: String,
    // per output file: the device index it holds
    pub files: Vec<(String, usize)>,
}

// Sweep deck of every geometry, one output file per dc segment pair
pub fn sweep_deck(context: &Context, geometries: &[Geometry], types: &HashMap<String, i32>, grid: &Grid) -> Result<SweepDeck> {
    let mut devices = String::new();
    let mut sweeps = String::new();
    let mut files = Vec::new();
    let all: Vec<String> = (0..geometries.len()).map(vectors).collect();
    writeln!(sweeps, "save {}", all.join(" "))?;
    for (k, geometry) in geometries.iter().enumerate() {
        let sign = polarity(types, geometry)?;
        writeln!(devices, "* device {k}: {}", geometry.label())?;
        writeln!(devices, "vd{k} d{k} 0 0\nvg{k} g{k} 0 0")?;
        for fins in FINS {
            writeln!(devices, "n{k}_{fins} d{k} g{k} 0 0 {} L={:e} nfin={fins}", geometry.model, geometry.length)?;
        }
        writeln!(sweeps, "* {}", geometry.label())?;
        for (a, gate) in grid.vgs.iter().enumerate() {
            for (b, drain) in grid.vds.iter().enumerate() {
                let (gate, drain) = if sign > 0 { (*gate, *drain) } else { (gate.mirrored(), drain.mirrored()) };
                let file = format!("sweep_{k}_{a}_{b}.dat");
                writeln!(
                    sweeps,
                    "dc vd{k} {} {} {} vg{k} {} {} {}\nwrdata {file} {}",
                    drain.start, drain.stop, drain.step, gate.start, gate.stop, gate.step, vectors(k)
                )?;
                files.push((file, k));
            }
        }
    }
    let values = [
        ("title", format!("corner {}", context.corner.name)),
        ("model_card", context.kit.model_card(context.corner.name).display().to_string()),
        ("options", OPTIONS.to_string()),
        ("temp", format!("{}", context.corner.temp)),
        ("devices", devices),
        ("sweeps", sweeps),
    ];
    Ok(SweepDeck { text: fill("sweep.sp", &template("sweep.sp")?, &values)?, files })
}

pub fn corner_types(context: &Context) -> Result<HashMap<String, i32>> {
    let card = context.kit.model_card(context.corner.name);
    model_types(&card.display().to_string(), &fs::read_to_string(&card).with_context(|| format!("cannot read {}", card.display()))?)
}

// One ngspice session over the grid for every geometry, each filled whole
pub fn sweep_fillings(context: &Context, runner: &Runner, deck_name: &str, geometries: &[Geometry], grid: &Grid) -> Result<Vec<Filling>> {
    let types = corner_types(context)?;
    let deck = sweep_deck(context, geometries, &types, grid)?;
    let (folder, output) = runner.run_text(deck_name, &deck.text)?;
    check_errors(deck_name, &output)?;
    check_no_rescue(deck_name, &output)?;
    let (vgs, vds) = (axis_points(&grid.vgs)?, axis_points(&grid.vds)?);
    let mut fillings = Vec::new();
    for (k, geometry) in geometries.iter().enumerate() {
        let mut filling = Filling::new(vgs.clone(), vds.clone(), polarity(&types, geometry)?);
        for (file, _) in deck.files.iter().filter(|(_, device)| *device == k) {
            let path = folder.join(file);
            let text = fs::read_to_string(&path).with_context(|| format!("{deck_name}: wrote no {}", path.display()))?;
            filling.read_file(&path.display().to_string(), &text)?;
            fs::remove_file(&path)?;
        }
        filling.check_complete(&geometry.label())?;
        fillings.push(filling);
    }
    Ok(fillings)
}

pub fn run_sweep(context: &Context, runner: &Runner, geometries: &[Geometry]) -> Result<Vec<PathBuf>> {
    let fillings = sweep_fillings(context, runner, &format!("sweep_{}", context.corner.name), geometries, &grid())?;
    let mut written = Vec::new();
    for (geometry, filling) in geometries.iter().zip(&fillings) {
        let sign = filling.sign;
        let header = Header { corner: context.corner.name.to_string(), model: geometry.model.clone(), length: geometry.length, sign };
        let path = table_folder(&context.build, context.corner.name).join(geometry.file_name());
        write_table(&path, &table_text(&header, filling, &format!("`charge-ledger sweep --corner {}`", context.corner.name))?)?;
        written.push(path);
    }
    Ok(written)
}
