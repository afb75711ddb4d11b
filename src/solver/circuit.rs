// ============================================================================
// circuit.rs : flat circuit of the solver and its builder
// ============================================================================

use super::waveform::Waveform;
use crate::devices::{DeviceTable, TableSet};
use crate::netlist::FlatCell;
use anyhow::{anyhow, bail, Result};
use std::collections::HashMap;
use std::sync::Arc;

pub const GROUND: usize = 0;

#[derive(Clone, Debug)]
pub struct Resistor {
    pub name: String,
    pub a: usize,
    pub b: usize,
    pub conductance: f64,
}

#[derive(Clone, Debug)]
pub struct Capacitor {
    pub name: String,
    pub a: usize,
    pub b: usize,
    pub farads: f64,
}

#[derive(Clone, Debug)]
pub struct Source {
    pub name: String,
    pub plus: usize,
    pub minus: usize,
    pub wave: Waveform,
}

#[derive(Clone, Debug)]
pub struct Transistor {
    pub name: String,
    pub drain: usize,
    pub gate: usize,
    pub source: usize,
    pub bulk: usize,
    pub nfin: u32,
    pub table: Arc<DeviceTable>,
}

// Node 0 is ground. The branch current of a source is the current that flows
// from its plus node into the source, as ngspice gives i(V).
#[derive(Clone, Debug, Default)]
pub struct Circuit {
    pub nodes: Vec<String>,
    index: HashMap<String, usize>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    pub sources: Vec<Source>,
    pub transistors: Vec<Transistor>,
}

impl Circuit {
    pub fn new() -> Circuit {
        let mut circuit = Circuit::default();
        circuit.nodes.push("0".to_string());
        circuit.index.insert("0".to_string(), GROUND);
        circuit
    }

    pub fn node(&mut self, name: &str) -> usize {
        let key = name.to_ascii_lowercase();
        if let Some(&at) = self.index.get(&key) {
            return at;
        }
        self.nodes.push(key.clone());
        self.index.insert(key, self.nodes.len() - 1);
        self.nodes.len() - 1
    }

    pub fn find(&self, name: &str) -> Result<usize> {
        self.index.get(&name.to_ascii_lowercase()).copied().ok_or_else(|| anyhow!("circuit has no node {name}"))
    }

    pub fn source_index(&self, name: &str) -> Result<usize> {
        self.sources.iter().position(|s| s.name.eq_ignore_ascii_case(name)).ok_or_else(|| anyhow!("circuit has no source {name}"))
    }

    pub fn add_resistor(&mut self, name: &str, a: &str, b: &str, ohms: f64) -> Result<()> {
        if !(ohms.is_finite() && ohms > 0.0) {
            bail!("resistor {name} has {ohms} ohms");
        }
        let (a, b) = (self.node(a), self.node(b));
        if a != b {
            self.resistors.push(Resistor { name: name.to_string(), a, b, conductance: 1.0 / ohms });
        }
        Ok(())
    }

    pub fn add_capacitor(&mut self, name: &str, a: &str, b: &str, farads: f64) -> Result<()> {
        if !(farads.is_finite() && farads >= 0.0) {
            bail!("capacitor {name} has {farads} F");
        }
        let (a, b) = (self.node(a), self.node(b));
        if a != b && farads > 0.0 {
            self.capacitors.push(Capacitor { name: name.to_string(), a, b, farads });
        }
        Ok(())
    }

    pub fn add_source(&mut self, name: &str, plus: &str, minus: &str, wave: Waveform) -> Result<()> {
        if self.sources.iter().any(|s| s.name.eq_ignore_ascii_case(name)) {
            bail!("source {name} is given twice");
        }
        let (plus, minus) = (self.node(plus), self.node(minus));
        if plus == minus {
            bail!("source {name} has both ends on one node");
        }
        self.sources.push(Source { name: name.to_string(), plus, minus, wave });
        Ok(())
    }

    // One table per geometry and fin count, with the fin rule applied to its
    // nodes, so one bicubic patch a figure serves every device of that size
    fn table_for(&mut self, tables: &TableSet, model: &str, length: f64, nfin: u32) -> Result<Arc<DeviceTable>> {
        tables.for_fins(model, length, nfin)
    }

    #[allow(clippy::too_many_arguments)]
    pub fn add_transistor(&mut self, name: &str, nodes: [&str; 4], model: &str, length: f64, nfin: u32, tables: &TableSet) -> Result<()> {
        if nfin == 0 {
            bail!("transistor {name} has no fins");
        }
        let table = self.table_for(tables, model, length, nfin)?;
        let [drain, gate, source, bulk] = nodes.map(|n| self.node(n));
        self.transistors.push(Transistor { name: name.to_string(), drain, gate, source, bulk, nfin, table });
        Ok(())
    }

    // A flattened kit cell placed as `instance`: its ports on the given nets,
    // its inner nodes named instance.node
    pub fn add_cell(&mut self, instance: &str, cell: &FlatCell, nets: &[(&str, &str)], tables: &TableSet) -> Result<()> {
        let mut ports: HashMap<String, String> = HashMap::new();
        for port in &cell.ports {
            let net = nets
                .iter()
                .find(|(name, _)| name.eq_ignore_ascii_case(port))
                .ok_or_else(|| anyhow!("{instance}: port {port} of {} is not connected", cell.name))?;
            ports.insert(port.to_ascii_lowercase(), net.1.to_string());
        }
        for (name, _) in nets {
            if !ports.contains_key(&name.to_ascii_lowercase()) {
                bail!("{instance}: {} has no port {name}", cell.name);
            }
        }
        let place = |node: &str| -> String {
            if node == "0" {
                return "0".to_string();
            }
            ports.get(node).cloned().unwrap_or_else(|| format!("{instance}.{node}"))
        };
        for device in &cell.mosfets {
            let nodes = [place(&device.drain), place(&device.gate), place(&device.source), place(&device.bulk)];
            self.add_transistor(&format!("{instance}.{}", device.name), [&nodes[0], &nodes[1], &nodes[2], &nodes[3]], &device.model, device.length, device.nfin, tables)?;
        }
        for resistor in &cell.resistors {
            self.add_resistor(&format!("{instance}.{}", resistor.name), &place(&resistor.a), &place(&resistor.b), resistor.ohms)?;
        }
        for capacitor in &cell.capacitors {
            self.add_capacitor(&format!("{instance}.{}", capacitor.name), &place(&capacitor.a), &place(&capacitor.b), capacitor.farads)?;
        }
        Ok(())
    }

    // Unknowns: every node but ground, then every source's branch current
    pub fn unknowns(&self) -> usize {
        self.nodes.len() - 1 + self.sources.len()
    }

    // Same nodes, elements and values, source waveforms aside
    pub fn same_elements(&self, other: &Circuit) -> bool {
        let resistor = |a: &Resistor, b: &Resistor| a.name == b.name && a.a == b.a && a.b == b.b && a.conductance == b.conductance;
        let capacitor = |a: &Capacitor, b: &Capacitor| a.name == b.name && a.a == b.a && a.b == b.b && a.farads == b.farads;
        let source = |a: &Source, b: &Source| a.name == b.name && a.plus == b.plus && a.minus == b.minus;
        let transistor = |a: &Transistor, b: &Transistor| {
            a.name == b.name && [a.drain, a.gate, a.source, a.bulk] == [b.drain, b.gate, b.source, b.bulk] && a.nfin == b.nfin && Arc::ptr_eq(&a.table, &b.table)
        };
        fn all<T>(a: &[T], b: &[T], same: impl Fn(&T, &T) -> bool) -> bool {
            a.len() == b.len() && a.iter().zip(b).all(|(x, y)| same(x, y))
        }
        self.nodes == other.nodes
            && all(&self.resistors, &other.resistors, resistor)
            && all(&self.capacitors, &other.capacitors, capacitor)
            && all(&self.sources, &other.sources, source)
            && all(&self.transistors, &other.transistors, transistor)
    }

    pub fn breakpoints(&self, stop: f64) -> Vec<f64> {
        let mut times: Vec<f64> = self.sources.iter().flat_map(|s| s.wave.corners()).filter(|&t| t > 0.0 && t < stop).collect();
        times.push(stop);
        times.sort_by(f64::total_cmp);
        times.dedup_by(|a, b| (*a - *b).abs() < 1e-18);
        times
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nodes_and_elements() {
        let mut circuit = Circuit::new();
        circuit.add_source("VDD", "vdd", "0", Waveform::Dc(0.7)).unwrap();
        circuit.add_resistor("R1", "vdd", "out", 1000.0).unwrap();
        circuit.add_capacitor("C1", "out", "0", 1e-15).unwrap();
        assert_eq!(circuit.nodes, ["0", "vdd", "out"]);
        assert_eq!(circuit.unknowns(), 3);
        assert_eq!(circuit.find("OUT").unwrap(), 2);
        assert!(circuit.find("nowhere").is_err());
        assert!(circuit.add_resistor("R2", "a", "b", 0.0).is_err());
        assert!(circuit.add_resistor("R2", "a", "b", f64::NAN).is_err());
        assert!(circuit.add_capacitor("C2", "a", "b", -1e-15).is_err());
        assert!(circuit.add_source("vdd", "x", "0", Waveform::Dc(1.0)).is_err());
        assert!(circuit.add_source("V2", "x", "x", Waveform::Dc(1.0)).is_err());
    }

    #[test]
    fn breakpoints_are_sorted_once() {
        let mut circuit = Circuit::new();
        circuit.add_source("V1", "a", "0", Waveform::pwl(vec![(0.0, 0.0), (1e-10, 0.7)]).unwrap()).unwrap();
        circuit.add_source("V2", "b", "0", Waveform::pwl(vec![(0.0, 0.0), (1e-10, 0.7), (3e-10, 0.0), (2e-9, 0.0)]).unwrap()).unwrap();
        assert_eq!(circuit.breakpoints(1e-9), [1e-10, 3e-10, 1e-9]);
    }
}
