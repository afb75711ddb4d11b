// ============================================================================
// devices.rs : device tables against direct operating points
// ============================================================================

use crate::device_check::{centre_scan, check_polarity, compare, draw_biases, grid_text, markdown, run_probes, verdict, worst, DeviceResult, Probe, SEED};
use crate::devices::{DeviceTable, QUANTITIES};
use crate::session::Session;
use anyhow::Result;

pub fn run(session: &Session, cells: &[String]) -> Result<()> {
    let context = &session.context;
    let corner = session.corner();
    let geometries = session.swept_geometries(cells)?;
    let set = session.tables(&geometries)?;
    let tables: Vec<&DeviceTable> = set.tables().collect();
    check_polarity(context, &tables)?;

    // drawn biases, all devices in one ngspice run
    let mut probes = Vec::new();
    for table in &tables {
        for bias in draw_biases(table.vgs(), table.vds(), SEED) {
            probes.push(Probe { table, bias });
        }
    }
    let runner = session.runner("devices")?;
    let direct = run_probes(context, &runner, &format!("device_op_{corner}"), &probes)?;
    let mut results = Vec::new();
    for table in &tables {
        let mut biases = Vec::new();
        let mut values = Vec::new();
        for (probe, value) in probes.iter().zip(&direct) {
            if std::ptr::eq(probe.table, *table) {
                biases.push(probe.bias.clone());
                values.push(*value);
            }
        }
        let errors = compare(table, &biases, &values)?;
        for q in 0..QUANTITIES.len() {
            if let Some(w) = worst(errors.iter().filter(|e| e.quantity == q)) {
                println!("devices {corner}: worst {:.3} of the limit, {}", w.ratio(), w.describe());
            }
        }
        results.push(DeviceResult { table: table.label(), errors });
    }

    // centre of every grid cell
    let scans = centre_scan(context, &runner, &tables)?;
    for scan in &scans {
        for w in &scan.worst {
            println!("devices {corner}: cell centres, worst {:.3} of the limit, {}", w.ratio(), w.describe());
        }
    }
    let command = format!("charge-ledger devices --corner {corner} --flavour {}", session.flavour());
    let text = markdown(corner, session.flavour(), &grid_text(&tables)?, &results, &scans, &command)?;
    let path = session.report_path("devices");
    crate::files::write_text(&path, &text)?;
    println!("devices {corner}: {} points and {} cell centres in {}", probes.len(), scans.iter().map(|s| s.points).sum::<usize>(), path.display());
    verdict(&results, &scans)
}

// Small table window and direct probes that the unit tests read
pub fn sample(session: &Session, out: &std::path::Path) -> Result<()> {
    crate::device_sample::generate(&session.context, &session.runner("device-sample")?, out)
}
