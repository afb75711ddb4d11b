// ============================================================================
// bench.rs : cells, corners, stimulus and ledger deck assembly
// ============================================================================

use crate::corners::{Corner, Flavour};
use crate::kit::Kit;
use crate::templates::{fill, template};
use crate::states::{Kind, State, Toggle, Transition};
use anyhow::{bail, Result};
use std::path::PathBuf;
use std::sync::OnceLock;

// ----------------------------------------------------------------------------
// Cells and corners
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug)]
pub struct CellSpec {
    pub name: &'static str,
    pub base: &'static str,
    pub flavour: Flavour,
    pub kind: Kind,
    pub clock: &'static str,
    pub data: &'static str,
    pub output: &'static str,
    pub side: &'static [(&'static str, bool)],
}

struct Base {
    name: &'static str,
    kind: Kind,
    clock: &'static str,
    data: &'static str,
    output: &'static str,
    side: &'static [(&'static str, bool)],
}

const BASES: &[Base] = &[
    Base { name: "DFFHQNx1", kind: Kind::FlipFlopRising,     clock: "CLK", data: "D",   output: "QN",   side: &[] },
    Base { name: "DFFHQNx2", kind: Kind::FlipFlopRising,     clock: "CLK", data: "D",   output: "QN",   side: &[] },
    Base { name: "DHLx1",    kind: Kind::LatchHigh,          clock: "CLK", data: "D",   output: "Q",    side: &[] },
    Base { name: "DLLx1",    kind: Kind::LatchLow,           clock: "CLK", data: "D",   output: "Q",    side: &[] },
    Base { name: "ICGx1",    kind: Kind::ClockGate,          clock: "CLK", data: "ENA", output: "GCLK", side: &[("SE", false)] },
    Base { name: "SDFHx1",   kind: Kind::ScanFlipFlopRising, clock: "CLK", data: "D",   output: "QN",   side: &[("SE", false), ("SI", false)] },
];

// The cells of one flavour, named with its suffix. Each table is made once
// and kept for the life of the process, because every stage holds cell
// names as &'static str.
pub fn cells(flavour: Flavour) -> &'static [CellSpec] {
    static TABLES: [OnceLock<Vec<CellSpec>>; 3] = [OnceLock::new(), OnceLock::new(), OnceLock::new()];
    let index = Flavour::ALL.iter().position(|known| *known == flavour).expect("every flavour is in Flavour::ALL");
    TABLES[index].get_or_init(|| {
        BASES
            .iter()
            .map(|base| CellSpec {
                name: Box::leak(flavour.cell(base.name).into_boxed_str()),
                base: base.name,
                flavour,
                kind: base.kind,
                clock: base.clock,
                data: base.data,
                output: base.output,
                side: base.side,
            })
            .collect()
    })
}

// A cell of the flavour by its full name (DFFHQNx1_ASAP7_75t_L) or its base
// name (DFFHQNx1)
pub fn cell(flavour: Flavour, name: &str) -> Result<CellSpec> {
    match cells(flavour).iter().find(|c| c.name == name || c.base == name) {
        Some(spec) => Ok(*spec),
        None => bail!("cell {name} is not characterised by charge-ledger in flavour {}, whose cells end in {}", flavour.name(), flavour.suffix()),
    }
}

// ----------------------------------------------------------------------------
// Context shared by every deck
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Context {
    pub kit: Kit,
    pub corner: Corner,
    pub flavour: Flavour,
    pub build: PathBuf,
}

impl Context {
    pub fn kit_netlist(&self) -> PathBuf {
        self.build.join(format!("kit/asap7sc7p5t_28_{}.sp", self.flavour.name()))
    }

    // the same with its smallest resistors raised, for DC points
    pub fn kit_dc_netlist(&self) -> PathBuf {
        crate::kit::dc_netlist(&self.kit_netlist())
    }

    // kit SEQ NLDM library of the flavour and corner
    pub fn seq_library(&self) -> PathBuf {
        crate::corners::seq_library(&self.kit, self.flavour, self.corner.name)
    }

    // Transistor models of the flavour, for the clock buffer
    pub fn device_fields(&self) -> Vec<(&'static str, String)> {
        vec![("nmos", self.flavour.nmos().to_string()), ("pmos", self.flavour.pmos().to_string())]
    }

    pub fn common(&self, title: &str) -> Vec<(&'static str, String)> {
        vec![
            ("title", title.to_string()),
            ("model_card", self.kit.model_card(self.corner.name).display().to_string()),
            ("kit_netlist", self.kit_netlist().display().to_string()),
            ("temp", format!("{}", self.corner.temp)),
            ("vdd", format!("{}", self.corner.vdd)),
        ]
    }
}

// Bench nets of the cell's pins; side inputs are added by side_sources().
pub fn cell_nets(spec: &CellSpec) -> Vec<(&'static str, String)> {
    vec![
        ("VSS", "vss_cell".to_string()),
        ("VDD", "vdd_cell".to_string()),
        (spec.clock, "clock_pin".to_string()),
        (spec.data, "data_pin".to_string()),
        (spec.output, "out".to_string()),
    ]
}

// How a bench drives one side input: held at a level from the supply ramp
// on, by an ideal source with its own edges, or through a copy of the data
// driver (ledger benches only, whose supplies it shares) from such edges
#[derive(Clone, Debug, PartialEq)]
pub enum SideDrive {
    Held(bool),
    Ideal(String),
    Driver(String),
}

// Every side input held at the cell's functional level
pub fn held_sides(spec: &CellSpec) -> Vec<SideDrive> {
    spec.side.iter().map(|(_, level)| SideDrive::Held(*level)).collect()
}

// Side-input sources of a bench, one drive per side pin of the cell
pub fn side_sources(spec: &CellSpec, vdd: f64, nets: &mut Vec<(&'static str, String)>, drives: &[SideDrive]) -> Result<String> {
    if drives.len() != spec.side.len() {
        bail!("{}: {} side drives for {} side pins", spec.name, drives.len(), spec.side.len());
    }
    let mut lines = Vec::new();
    for ((pin, _), drive) in spec.side.iter().zip(drives) {
        let net = format!("side_{}", pin.to_ascii_lowercase());
        match drive {
            SideDrive::Held(level) => lines.push(format!("V{pin} {net} 0 PWL(0 0 100p {})", if *level { vdd } else { 0.0 })),
            SideDrive::Ideal(points) => lines.push(format!("V{pin} {net} 0 PWL({points})")),
            SideDrive::Driver(points) => {
                let (input, mid) = (format!("{net}_in"), format!("{net}_mid"));
                lines.push(format!("V{pin}IN {input} 0 PWL({points})"));
                let (first, second) = (spec.flavour.cell("INVx1"), spec.flavour.cell("INVx2"));
                lines.push(format!("X{pin}PRE 0 vdd_dpre {input} {mid} {first}"));
                lines.push(format!("X{pin}DRV 0 vdd_data {mid} {net} {second}"));
                lines.push(format!("X{pin}PRE0 0 vdd_dpre0 {input} {mid}0 {first}"));
                lines.push(format!("X{pin}DRV0 0 vdd_data0 {mid}0 {net}0 {second}"));
            }
        }
        nets.push((pin, net));
    }
    Ok(lines.join("\n"))
}

pub fn instance_line(name: &str, spec: &CellSpec, ports: &[String], nets: &[(&str, String)]) -> Result<String> {
    let mut line = format!("X{name}");
    for port in ports {
        match nets.iter().find(|(pin, _)| pin.eq_ignore_ascii_case(port)) {
            Some((_, net)) => line.push_str(&format!(" {net}")),
            None => bail!("{}: port {port} has no net in the bench", spec.name),
        }
    }
    line.push_str(&format!(" {}", spec.name));
    Ok(line)
}

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------

// A straight ramp whose 10 to 90% time is `slew`, so the full swing takes
// slew / 0.8. Times are the 50% points.
pub fn pwl(edges: &[(f64, bool)], slew_ps: f64, vdd: f64) -> String {
    let edges: Vec<(f64, bool, f64)> = edges.iter().map(|&(time, level)| (time, level, slew_ps)).collect();
    pwl_slews(&edges, vdd)
}

// The same with a slew of its own on every edge
pub fn pwl_slews(edges: &[(f64, bool, f64)], vdd: f64) -> String {
    let mut level = false;
    let mut points = vec![(0.0, 0.0)];
    for &(time, target, slew_ps) in edges {
        if target == level {
            continue;
        }
        let full = slew_ps / 0.8;
        let (from, to) = if target { (0.0, vdd) } else { (vdd, 0.0) };
        points.push((time - full / 2.0, from));
        points.push((time + full / 2.0, to));
        level = target;
    }
    points.iter().map(|(t, v)| format!("{:.4}p {}", t, v)).collect::<Vec<_>>().join(" ")
}

// NMOS and PMOS fins of the clock buffer's first inverter, the
// `clock_predriver` of the ledger and clock buffer decks; `setup` sizes the
// second
pub const CLOCK_PREDRIVER_FINS: (u32, u32) = (2, 2);

pub const SUPPLY_RAMP_PS: f64 = 100.0;
pub const LEDGER_SLEW_PS: f64 = 20.0;
pub const EVENT_PS: f64 = 1000.0;
pub const WINDOW_LEAD_PS: f64 = 20.0;

// ngspice 45 fails with "timestep too small" at the very last point when the
// stop time lies a whole number of 1 ps maximum steps after the last source
// corner. Corners fall on multiples of 1/8 ps, so every stop time is moved
// off that grid.
pub const STOP_OFFSET_PS: f64 = 0.37;

// Edges that leave the cell in `from` just before the event: data to the bit
// to be stored, clock to the level that captures it, clock back, data to its
// final level. Edges that move nothing are dropped by pwl().
pub fn setup_edges(kind: Kind, from: State) -> (Vec<(f64, bool)>, Vec<(f64, bool)>) {
    let capture_level = kind.transparent_level().unwrap_or(true);
    let data = vec![(150.0, from.stored), (700.0, from.data)];
    let mut clock = vec![];
    if capture_level {
        clock.push((300.0, true));
    } else {
        clock.push((300.0, false));
    }
    clock.push((500.0, from.clock));
    (clock, data)
}

// Side inputs take their levels after the writing clock edge has returned
// and before the data pin does. A flip-flop stores only at a rising edge, and
// a transparent latch that follows ENA or SE ends on the from-state's legal
// level whichever of its inputs moves first.
pub const SIDE_SET_PS: f64 = 600.0;

pub fn side_edges(kind: Kind, from: State) -> Vec<Vec<(f64, bool)>> {
    (0..kind.sides()).map(|index| vec![(SIDE_SET_PS, from.side_level(index))]).collect()
}

// Edges of every pin of a ledger bench: clock, data, and each side pin
#[derive(Clone, Debug, PartialEq)]
pub struct Edges {
    pub clock: Vec<(f64, bool)>,
    pub data: Vec<(f64, bool)>,
    pub side: Vec<Vec<(f64, bool)>>,
}

impl Edges {
    pub fn setup(kind: Kind, from: State) -> Edges {
        let (clock, data) = setup_edges(kind, from);
        Edges { clock, data, side: side_edges(kind, from) }
    }

    pub fn push(&mut self, toggle: Toggle, time_ps: f64, level: bool) {
        match toggle {
            Toggle::Clock => self.clock.push((time_ps, level)),
            Toggle::Data => self.data.push((time_ps, level)),
            Toggle::Side(index) => self.side[index as usize].push((time_ps, level)),
        }
    }

    // Side drives at the ledger slew: pins that `driven` holds go through a
    // copy of the data driver, the rest come from ideal sources
    pub fn side_drives(&self, driven: &[u8], vdd: f64) -> Vec<SideDrive> {
        self.side
            .iter()
            .enumerate()
            .map(|(index, edges)| {
                let points = pwl(edges, LEDGER_SLEW_PS, vdd);
                if driven.contains(&(index as u8)) {
                    SideDrive::Driver(points)
                } else {
                    SideDrive::Ideal(points)
                }
            })
            .collect()
    }
}

pub fn event_edges(kind: Kind, transition: &Transition) -> Edges {
    let mut edges = Edges::setup(kind, transition.from);
    edges.push(transition.toggle, EVENT_PS, transition.to.level(transition.toggle));
    edges
}

// Net of the pin that a toggle moves
pub fn toggle_net(toggle: Toggle, spec: &CellSpec) -> String {
    match toggle {
        Toggle::Clock => "clock_pin".to_string(),
        Toggle::Data => "data_pin".to_string(),
        Toggle::Side(index) => format!("side_{}", spec.side[index as usize].0.to_ascii_lowercase()),
    }
}

// Name of the pin that a toggle moves
pub fn toggle_pin(toggle: Toggle, spec: &CellSpec) -> &'static str {
    match toggle {
        Toggle::Clock => spec.clock,
        Toggle::Data => spec.data,
        Toggle::Side(index) => spec.side[index as usize].0,
    }
}

#[derive(Clone, Debug)]
pub struct Window {
    pub start_ps: f64,
    pub lengths_ps: Vec<f64>,
}

pub fn energy_measures(tag: &str, start: f64, stop: f64) -> String {
    let span = format!("from={start}p to={stop}p");
    [
        format!(".meas tran q_cell{tag} integ i(VCELL) {span}"),
        format!(".meas tran q_vss{tag} integ i(VSSC) {span}"),
        format!(".meas tran q_data{tag} integ i(VDATA) {span}"),
        format!(".meas tran q_data0{tag} integ i(VDATA0) {span}"),
        format!(".meas tran q_clock{tag} integ i(VCLKB) {span}"),
        format!(".meas tran q_clock0{tag} integ i(VCLKB0) {span}"),
        format!(".meas tran e_load{tag} integ par('v(out)*i(VSENSE)') {span}"),
        format!(".meas tran e_deck{tag} param='-vdd*(q_data{tag}-q_data0{tag}+q_cell{tag}+q_clock{tag}-q_clock0{tag})-e_load{tag}'"),
    ]
    .join("\n")
}

// Simulator settings of a ledger bench
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tolerances {
    pub reltol: f64,
    pub abstol: f64,
    pub max_step_ps: f64,
}

// The VDD current peak of a 20 ps edge is about 3 ps wide, and a 1 ps step
// reads it 2% low (DHLx1 111>100: 50.70 uA against 51.75 uA at 0.25 ps), so
// the ledger bench steps at 0.25 ps.
pub const REFERENCE: Tolerances = Tolerances { reltol: 1e-4, abstol: 1e-10, max_step_ps: 0.25 };

// Delays are read at a crossing and charges are integrals, which a 1 ps step
// resolves: t_event of DFFHQNx1 moves by 0.02 ps and the energies by under
// 0.002 fJ between 1 ps and 0.25 ps. The D-to-Q searches and the window
// sweep of the set-up read no peak, so they step at 1 ps.
pub const SEARCH: Tolerances = Tolerances { reltol: 1e-4, abstol: 1e-10, max_step_ps: 1.0 };

// Convergence proof: every tolerance one decade tighter. abstol stops at
// 10 pA, because at ngspice's 1 pA default the OSDI model's rounding noise
// keeps Newton iterating on SDFHx1 (667 s a bench against 38 s at 10 pA, with
// the same charges to five digits).
pub const TIGHT: Tolerances = Tolerances { reltol: 1e-5, abstol: 1e-11, max_step_ps: 0.125 };

pub struct LedgerBench<'a> {
    pub context: &'a Context,
    pub spec: CellSpec,
    pub ports: &'a [String],
    pub load_farad: f64,
    pub clock_fins: (u32, u32),
    pub tolerances: Tolerances,
}

impl LedgerBench<'_> {
    pub fn deck(&self, transition: &Transition, window: &Window) -> Result<String> {
        let vdd = self.context.corner.vdd;
        let edges = event_edges(self.spec.kind, transition);
        let longest = window.lengths_ps.iter().cloned().fold(0.0, f64::max);
        let stop = window.start_ps + longest + 2.0 + STOP_OFFSET_PS;
        let mut measures = Vec::new();
        for (index, length) in window.lengths_ps.iter().enumerate() {
            let tag = if index == 0 { String::new() } else { format!("_w{index}") };
            measures.push(energy_measures(&tag, window.start_ps, window.start_ps + length));
        }
        let first_stop = window.start_ps + window.lengths_ps[0];
        let span = format!("from={}p to={first_stop}p", window.start_ps);
        measures.push(format!(".meas tran i_cell_min min i(VCELL) {span}"));
        measures.push(format!(".meas tran v_start find v(out) at={}p", window.start_ps));
        measures.push(format!(".meas tran v_end find v(out) at={first_stop}p"));
        if transition.output_changes(self.spec.kind) {
            let pin = toggle_net(transition.toggle, &self.spec);
            let rising = transition.to.level(transition.toggle);
            let out_rising = self.spec.kind.output(transition.to);
            measures.push(delay_measure("t_event", &pin, rising, out_rising, window.start_ps, vdd));
        }
        let title = format!("{} {} {}", self.spec.name, transition, self.context.corner.name);
        // a toggled side pin goes through a copy of the data driver
        let driven: Vec<u8> = match transition.toggle {
            Toggle::Side(index) => vec![index],
            _ => vec![],
        };
        self.deck_with(&title, &edges, &driven, stop, &measures.join("\n"))
    }

    // `driven` lists the side pins that go through a copy of the data driver
    pub fn deck_with(&self, title: &str, edges: &Edges, driven: &[u8], stop: f64, measures: &str) -> Result<String> {
        let vdd = self.context.corner.vdd;
        let (clock, data) = (&edges.clock, &edges.data);
        let mut nets = cell_nets(&self.spec);
        let side = side_sources(&self.spec, vdd, &mut nets, &edges.side_drives(driven, vdd))?;
        let mut values = self.context.common(title);
        values.extend(self.context.device_fields());
        values.extend([
            ("invx1", self.context.flavour.cell("INVx1")),
            ("invx2", self.context.flavour.cell("INVx2")),
            ("clock_nfin", self.clock_fins.0.to_string()),
            ("clock_pfin", self.clock_fins.1.to_string()),
            ("data_pwl", pwl(data, LEDGER_SLEW_PS, vdd)),
            ("clock_pwl", pwl(clock, LEDGER_SLEW_PS, vdd)),
            ("side_sources", side),
            ("instance", instance_line("DUT", &self.spec, self.ports, &nets)?),
            ("load", format!("{:.6e}", self.load_farad)),
            ("reltol", format!("{:e}", self.tolerances.reltol)),
            ("abstol", format!("{:e}", self.tolerances.abstol)),
            ("max_step", format!("{}p", self.tolerances.max_step_ps)),
            ("stop", format!("{stop}p")),
            ("measures", measures.to_string()),
        ]);
        fill("ledger.sp", &template("ledger.sp")?, &values)
    }
}

pub fn edge_word(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

// 50% to 50% from `pin` to the output, both edges counted after `after_ps`
pub fn delay_measure(name: &str, pin: &str, pin_rising: bool, out_rising: bool, after_ps: f64, vdd: f64) -> String {
    format!(
        ".meas tran {name} trig v({pin}) val={half} {}=1 td={after_ps}p targ v(out) val={half} {}=1 td={after_ps}p",
        edge_word(pin_rising),
        edge_word(out_rising),
        half = vdd / 2.0
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_clock_predriver_of_every_deck_has_the_fins_that_reports_give() {
        let fins = format!("nfin={}\nNMP y a vdd vdd {{pmos}} L=2e-08 nfin={}\n", CLOCK_PREDRIVER_FINS.0, CLOCK_PREDRIVER_FINS.1);
        for deck in ["ledger.sp", "clock_buffer.sp"] {
            let text = crate::templates::template(deck).unwrap();
            let body = text.split(".subckt clock_predriver").nth(1).unwrap_or_else(|| panic!("{deck} has no clock_predriver"));
            let body = body.split(".ends").next().unwrap();
            assert!(body.contains(&fins), "{deck}: {body}");
        }
    }

    #[test]
    fn ramp_points_sit_around_the_half_point() {
        let text = pwl(&[(100.0, true), (300.0, false)], 20.0, 0.7);
        assert_eq!(text, "0.0000p 0 87.5000p 0 112.5000p 0.7 287.5000p 0.7 312.5000p 0");
    }

    #[test]
    fn each_edge_keeps_its_own_slew() {
        let text = pwl_slews(&[(100.0, true, 20.0), (300.0, false, 80.0)], 0.7);
        assert_eq!(text, "0.0000p 0 87.5000p 0 112.5000p 0.7 250.0000p 0.7 350.0000p 0");
    }

    #[test]
    fn repeated_levels_add_no_edge() {
        assert_eq!(pwl(&[(100.0, false), (300.0, false)], 20.0, 0.7), "0.0000p 0");
    }

    // Replays every edge through the cell function
    fn replay(kind: Kind, edges: &Edges) -> State {
        let mut state = State::with_sides(false, false, false, kind.sides());
        let mut events: Vec<(f64, Toggle, bool)> = edges.clock.iter().map(|&(t, l)| (t, Toggle::Clock, l)).collect();
        events.extend(edges.data.iter().map(|&(t, l)| (t, Toggle::Data, l)));
        for (index, side) in edges.side.iter().enumerate() {
            events.extend(side.iter().map(|&(t, l)| (t, Toggle::Side(index as u8), l)));
        }
        events.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
        for (_, toggle, level) in events {
            if state.level(toggle) != level {
                state = kind.next(state, toggle);
            }
        }
        state
    }

    #[test]
    fn setup_edges_reach_each_legal_state() {
        use crate::states::{legal_states, transitions, Kind};
        for kind in [Kind::FlipFlopRising, Kind::LatchHigh, Kind::LatchLow, Kind::ClockGate, Kind::ScanFlipFlopRising] {
            for from in legal_states(kind) {
                // the stored bit is written before the side pins move
                let edges = Edges::setup(kind, from);
                assert_eq!(replay(kind, &edges), from, "{kind:?} {from}");
            }
            for transition in transitions(kind) {
                assert_eq!(replay(kind, &event_edges(kind, &transition)), transition.to, "{kind:?} {transition}");
            }
        }
    }

    #[test]
    fn each_flavour_names_its_own_cells() {
        for flavour in Flavour::ALL {
            let names: Vec<&str> = cells(flavour).iter().map(|spec| spec.name).collect();
            assert_eq!(names.len(), 6);
            assert!(names.iter().all(|name| name.ends_with(flavour.suffix())), "{names:?}");
            assert!(cells(flavour).iter().all(|spec| spec.flavour == flavour));
        }
        assert_eq!(cell(Flavour::L, "DFFHQNx1").unwrap().name, "DFFHQNx1_ASAP7_75t_L");
        assert_eq!(cell(Flavour::SL, "ICGx1_ASAP7_75t_SL").unwrap().base, "ICGx1");
        let error = cell(Flavour::L, "DFFHQNx1_ASAP7_75t_R").unwrap_err().to_string();
        assert!(error.contains("flavour L") && error.contains("_ASAP7_75t_L"), "{error}");
    }

    // SL bench: the flavour's drivers and devices, nothing of R
    #[test]
    fn a_ledger_deck_holds_only_its_own_flavour() {
        let kit = Kit { pdk_root: PathBuf::from("/nokit"), flow_home: PathBuf::from("/nokit") };
        let context = Context { kit, corner: Corner { name: "tt", vdd: 0.7, temp: 25.0 }, flavour: Flavour::SL, build: PathBuf::from("/nokit/build") };
        let spec = cell(Flavour::SL, "SDFHx1").unwrap();
        let ports: Vec<String> = ["VSS", "VDD", "CLK", "D", "SE", "SI", "QN"].iter().map(|p| p.to_string()).collect();
        let bench = LedgerBench { context: &context, spec, ports: &ports, load_farad: 2.6e-15, clock_fins: (3, 4), tolerances: REFERENCE };
        let transition = Transition::parse("00000>00001", spec.kind).unwrap();
        let deck = bench.deck(&transition, &Window { start_ps: 980.0, lengths_ps: vec![200.0] }).unwrap();
        for part in ["XDPRE  0 vdd_dpre data_in data_mid INVx1_ASAP7_75t_SL", "XDRV0  0 vdd_data0 data_mid0 data_pin0 INVx2_ASAP7_75t_SL", "XSIDRV 0 vdd_data side_si_mid side_si INVx2_ASAP7_75t_SL", "NMN y a vss vss nmos_slvt L=2e-08 nfin=3", "NMP y a vdd vdd pmos_slvt L=2e-08 nfin=2", "asap7sc7p5t_28_SL.sp", "SDFHx1_ASAP7_75t_SL"] {
            assert!(deck.contains(part), "no `{part}` in\n{deck}");
        }
        assert!(!deck.contains("_R") && !deck.contains("rvt") && !deck.contains("_L "), "{deck}");
    }

    #[test]
    fn a_toggled_side_pin_goes_through_a_driver_copy() {
        let spec = cell(Flavour::R, "SDFHx1_ASAP7_75t_R").unwrap();
        let transition = crate::states::Transition::parse("00011>00001", spec.kind).unwrap();
        let edges = event_edges(spec.kind, &transition);
        let drives = edges.side_drives(&[0], 0.7);
        assert!(matches!(drives[0], SideDrive::Driver(_)) && matches!(drives[1], SideDrive::Ideal(_)));
        let mut nets = cell_nets(&spec);
        let text = side_sources(&spec, 0.7, &mut nets, &drives).unwrap();
        // the driver and its unloaded copy sit on the data driver's supplies
        assert!(text.contains("XSEDRV 0 vdd_data side_se_mid side_se INVx2_ASAP7_75t_R"), "{text}");
        assert!(text.contains("XSEDRV0 0 vdd_data0 side_se_mid0 side_se0 INVx2_ASAP7_75t_R"), "{text}");
        // SE rises at the side set-up time and falls at the event
        assert!(text.contains("VSEIN side_se_in 0 PWL(0.0000p 0 587.5000p 0 612.5000p 0.7 987.5000p 0.7 1012.5000p 0)"), "{text}");
        assert!(text.contains("VSI side_si 0 PWL(0.0000p 0 587.5000p 0 612.5000p 0.7)"), "{text}");
        assert!(side_sources(&spec, 0.7, &mut nets, &drives[..1]).is_err());
    }
}
