// ============================================================================
// leakage.rs : DC leakage of each stable state
// ============================================================================

use crate::bench::{cell_nets, instance_line, pwl, side_sources, Edges, CellSpec, Context, EVENT_PS, LEDGER_SLEW_PS, STOP_OFFSET_PS};
use crate::corners::Flavour;
use crate::engine::Runner;
use crate::templates::{fill, template};
use crate::states::{legal_states, State};
use crate::timing::Leakage;
use anyhow::{bail, Context as _, Result};
use nom::{
    character::complete::{space0, space1},
    multi::separated_list1,
    number::complete::double,
    sequence::preceded,
    IResult,
};
use std::fs;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StateLeakage {
    pub vdd: f64,
    pub vdd_amp: f64,
    pub vss_amp: f64,
}

impl StateLeakage {
    pub fn power_watt(&self) -> f64 {
        self.vdd * self.vdd_amp
    }
}

pub fn when(spec: &CellSpec, state: &State) -> String {
    let level = |name: &str, high: bool| if high { name.to_string() } else { format!("!{name}") };
    let output = spec.kind.output(*state);
    let mut terms = vec![level(spec.clock, state.clock), level(spec.data, state.data)];
    for (index, (pin, _)) in spec.side.iter().enumerate() {
        terms.push(level(pin, state.side_level(index as u8)));
    }
    terms.push(level(spec.output, output));
    terms.join(" & ")
}

// ----------------------------------------------------------------------------
// Last point of the writing transient
// ----------------------------------------------------------------------------

// SL holds the written state 2 ns longer before its last point is read.
// SLVT stack nodes between two off devices settle over tens of ns, and from
// the 1 ns point Newton swings n_15_1 of DFFHQNx1 state 000 (0.288 V, DC
// 0.026 V) below ground and never converges. From 0.237 V at 3 ns it does.
// R and L keep the stop time of their committed reference.
pub const SL_HOLD_PS: f64 = 2000.0;

pub fn write_stop_ps(flavour: Flavour) -> f64 {
    let hold = match flavour {
        Flavour::R | Flavour::L => 0.0,
        Flavour::SL => SL_HOLD_PS,
    };
    EVENT_PS + hold + STOP_OFFSET_PS
}

fn numbers(input: &str) -> IResult<&str, Vec<f64>> {
    preceded(space0, separated_list1(space1, double))(input)
}

// wrdata with vector names: a header line of names, then one row per point.
pub fn last_point(text: &str, source: &str) -> Result<Vec<(String, f64)>> {
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let header: Vec<String> = lines.next().with_context(|| format!("{source}: empty state file"))?.split_whitespace().map(str::to_string).collect();
    let last = lines.last().with_context(|| format!("{source}: state file has no data row"))?;
    let values = match numbers(last) {
        Ok((rest, values)) if rest.trim().is_empty() => values,
        _ => bail!("{source}: cannot read the last row"),
    };
    if values.len() != header.len() {
        bail!("{source}: {} values under {} names", values.len(), header.len());
    }
    Ok(header.into_iter().zip(values).collect())
}

// SL nodes that end the write between 10% and 90% of VDD get no nodeset.
// They are stack nodes, and ngspice solves them first with every other node
// held. Set at their written level, they sent Newton on SDFHx1 state 10000
// to 1e15 V.
pub fn free_band(flavour: Flavour, vdd: f64) -> Option<(f64, f64)> {
    match flavour {
        Flavour::R | Flavour::L => None,
        Flavour::SL => Some((0.1 * vdd, 0.9 * vdd)),
    }
}

// A transient that ngspice gave up part way still leaves rows behind, so the
// last one must lie at the stop time
pub fn check_ends_at(point: &[(String, f64)], stop_ps: f64, source: &str) -> Result<()> {
    let time = point.iter().find(|(name, _)| name == "time").map(|(_, value)| *value).with_context(|| format!("{source}: no time column"))?;
    if !((time * 1e12 - stop_ps).abs() <= 1.0) {
        bail!("{source}: last row at {:.3} ps, not at the stop time {stop_ps:.3} ps", time * 1e12);
    }
    Ok(())
}

// Nodesets of the cell's inner nodes and of its output net, which no source
// holds: a Newton start with the output at 0 V and the cell's inner nodes at
// their levels throws the solver's biases far outside its tables
pub fn nodesets(point: &[(String, f64)], instance: &str, free: Option<(f64, f64)>) -> Result<String> {
    let prefix = format!("{}.", instance.to_ascii_lowercase());
    let held = |value: f64| free.map_or(true, |(low, high)| !(value > low && value < high));
    let lines: Vec<String> = point
        .iter()
        .filter(|(name, value)| (name.starts_with(&prefix) || name == "out") && held(*value))
        .map(|(name, value)| format!(".nodeset v({name})={value:.9e}"))
        .collect();
    if lines.is_empty() {
        bail!("no node of {instance} in the state file");
    }
    Ok(lines.join("\n"))
}

// ----------------------------------------------------------------------------
// Two runs per state
// ----------------------------------------------------------------------------

pub fn state_leakage(context: &Context, runner: &Runner, spec: &CellSpec, ports: &[String], state: &State) -> Result<StateLeakage> {
    let vdd = context.corner.vdd;
    let tag = format!("{}_{}", spec.name, state.code());
    let level = |high: bool| if high { vdd } else { 0.0 };

    // write the state
    let edges = Edges::setup(spec.kind, *state);
    let (clock, data) = (&edges.clock, &edges.data);
    let mut write_nets = cell_nets(spec);
    let side = side_sources(spec, vdd, &mut write_nets, &edges.side_drives(&[], vdd))?;
    let instance = instance_line("DUT", spec, ports, &write_nets)?;
    let state_file = format!("state_{tag}.txt");
    let mut values = context.common(&format!("{} state {} {}", spec.name, state, context.corner.name));
    values.extend([
        ("clock_pwl", pwl(clock, LEDGER_SLEW_PS, vdd)),
        ("data_pwl", pwl(data, LEDGER_SLEW_PS, vdd)),
        ("side_sources", side),
        ("instance", instance.clone()),
        ("stop", format!("{}p", write_stop_ps(context.flavour))),
        ("state_file", state_file.clone()),
    ]);
    let deck = fill("state_write.sp", &template("state_write.sp")?, &values)?;
    let (write_name, leakage_name) = (format!("state_write_{tag}"), format!("leakage_{tag}"));
    runner.run(&write_name, &deck)?;

    // A run served from the committed reference writes no state file, and
    // its nodesets are left out of the deck's digest
    let served = runner.serves(&write_name)?;
    if served != runner.serves(&leakage_name)? {
        bail!("{write_name} and {leakage_name} must both run or both be served from the reference");
    }
    let nodeset_lines = if served {
        String::new()
    } else {
        let path = runner.worker_folder()?.join(&state_file);
        let text = fs::read_to_string(&path).with_context(|| format!("state file {} missing", path.display()))?;
        let source = path.display().to_string();
        let point = last_point(&text, &source)?;
        check_ends_at(&point, write_stop_ps(context.flavour), &source)?;
        nodesets(&point, "xdut", free_band(context.flavour, vdd))?
    };

    // DC solution from that point, inputs held and returned through VPINS
    let mut pins = vec![
        format!("VCLK clock_pin pin_ref {}", level(state.clock)),
        format!("VDATA data_pin pin_ref {}", level(state.data)),
    ];
    for (index, (pin, _)) in spec.side.iter().enumerate() {
        pins.push(format!("V{pin} side_{} pin_ref {}", pin.to_ascii_lowercase(), level(state.side_level(index as u8))));
    }
    let mut values = context.common(&format!("{} leakage {} {}", spec.name, state, context.corner.name));
    for (key, value) in values.iter_mut() {
        if *key == "kit_netlist" {
            *value = context.kit_dc_netlist().display().to_string();
        }
    }
    values.extend([
        ("pin_sources", pins.join("\n")),
        ("instance", instance),
        ("nodesets", nodeset_lines),
    ]);
    let deck = fill("leakage.sp", &template("leakage.sp")?, &values)?;
    let measures = runner.run(&leakage_name, &deck)?;
    let get = |name: &str| measures.get(name).copied().with_context(|| format!("{leakage_name}: measure {name} missing"));
    let leakage = check_solution(spec, state, vdd, get("v_out")?, get("i_vdd")?, get("i_vss")?)?;
    check_balance(&format!("{} state {state}", spec.name), -get("i_vdd_pin")?, leakage.vdd_amp)?;
    Ok(leakage)
}

// The VDD pin's own current and the sum of VSS and the inputs must agree.
// They differ by the KCL error of the solution, which reached 11% of the
// leakage on SDFHx1 before the DC copy of the netlist and 1.1% after it
// (DFFHQNx2 state 100).
pub const BALANCE_LIMIT: f64 = 0.02;

pub fn check_balance(label: &str, vdd_pin_amp: f64, balance_amp: f64) -> Result<()> {
    let gap = (vdd_pin_amp - balance_amp).abs();
    if !(gap <= BALANCE_LIMIT * balance_amp.abs()) {
        bail!("{label}: VDD draws {vdd_pin_amp:e} A against {balance_amp:e} A from VSS and the inputs, a KCL error beyond {}%", BALANCE_LIMIT * 100.0);
    }
    Ok(())
}

// The solution holds the stored state (output beyond 90% or below 10% of
// VDD) and draws current from VDD into VSS
pub fn check_solution(spec: &CellSpec, state: &State, vdd: f64, v_out: f64, vdd_amp: f64, vss_amp: f64) -> Result<StateLeakage> {
    let out_high = spec.kind.output(*state);
    let held = if out_high { v_out > 0.9 * vdd } else { v_out < 0.1 * vdd };
    if !held {
        bail!("{} state {state}: the DC solution holds {} at {v_out:.3} V, not the stored state", spec.name, spec.output);
    }
    if !(vdd_amp > 0.0 && vss_amp > 0.0) {
        bail!("{} state {state}: leakage {vdd_amp:e} A from VDD, {vss_amp:e} A to VSS, not both positive", spec.name);
    }
    Ok(StateLeakage { vdd, vdd_amp, vss_amp })
}

pub fn cell_leakage(spec: &CellSpec, known: &dyn Fn(&State) -> Result<f64>) -> Result<Vec<Leakage>> {
    let mut list = Vec::new();
    for state in legal_states(spec.kind) {
        list.push(Leakage { when: when(spec, &state), power_pw: known(&state)? * 1e12 });
    }
    Ok(list)
}

#[cfg(test)]
mod tests {
    use super::*;

    const STATE: &str = " time            clk             xdut.n_1        xdut.n_2        n.xdut.nm0#di   vdd#branch\n \
                         9.99e-10  0.0 0.7 1.2e-3 0.69 -2.3e-10\n \
                         1.00037e-09  0.0 0.7 1.1e-3 0.69 -2.2e-10\n";

    #[test]
    fn held_level_and_current_signs_just_past_their_limits() {
        let spec = crate::bench::cell(crate::corners::Flavour::R, "DFFHQNx1_ASAP7_75t_R").unwrap();
        // stored 1: QN low, below 10% of 0.7 V
        let low = State::parse("001").unwrap();
        assert!(check_solution(&spec, &low, 0.7, 0.069, 1e-10, 1e-10).is_ok());
        assert!(check_solution(&spec, &low, 0.7, 0.071, 1e-10, 1e-10).unwrap_err().to_string().contains("not the stored state"));
        // stored 0: QN high, above 90%
        let high = State::parse("000").unwrap();
        assert!(check_solution(&spec, &high, 0.7, 0.631, 1e-10, 1e-10).is_ok());
        assert!(check_solution(&spec, &high, 0.7, 0.629, 1e-10, 1e-10).is_err());
        // both currents must be above zero, either may be the one that is not
        assert!(check_solution(&spec, &high, 0.7, 0.7, 1e-10, -1e-12).unwrap_err().to_string().contains("not both positive"));
        assert!(check_solution(&spec, &high, 0.7, 0.7, -1e-12, 1e-10).is_err());
        assert!(check_solution(&spec, &high, 0.7, 0.7, 0.0, 1e-10).is_err());
        assert!(check_solution(&spec, &high, 0.7, f64::NAN, 1e-10, 1e-10).is_err());
    }

    #[test]
    fn balance_just_inside_and_past_two_percent_in_both_orders() {
        assert!(check_balance("s", 1.019e-10, 1.0e-10).is_ok());
        assert!(check_balance("s", 1.021e-10, 1.0e-10).unwrap_err().to_string().contains("KCL error"));
        assert!(check_balance("s", 0.981e-10, 1.0e-10).is_ok());
        assert!(check_balance("s", 0.979e-10, 1.0e-10).is_err());
        assert!(check_balance("s", f64::NAN, 1.0e-10).is_err());
    }

    #[test]
    fn last_row_and_cell_nodes_only() {
        let point = last_point(STATE, "t").unwrap();
        assert_eq!(point[3], ("xdut.n_2".to_string(), 1.1e-3));
        let lines = nodesets(&point, "XDUT", None).unwrap();
        assert_eq!(lines.lines().count(), 2);
        assert!(lines.contains(".nodeset v(xdut.n_2)=1.100000000e-3"));
        assert!(!lines.contains("#di"));
    }

    #[test]
    fn only_sl_holds_its_state_longer() {
        assert_eq!(format!("{}p", write_stop_ps(Flavour::R)), "1000.37p");
        assert_eq!(format!("{}p", write_stop_ps(Flavour::L)), "1000.37p");
        assert_eq!(format!("{}p", write_stop_ps(Flavour::SL)), "3000.37p");
    }

    #[test]
    fn sl_leaves_mid_rail_nodes_free() {
        assert_eq!(free_band(Flavour::R, 0.7), None);
        assert_eq!(free_band(Flavour::L, 0.7), None);
        let band = free_band(Flavour::SL, 0.7);
        let point = vec![
            ("xdut.low".to_string(), 0.069),
            ("xdut.stack".to_string(), 0.071),
            ("xdut.top".to_string(), 0.629),
            ("xdut.high".to_string(), 0.631),
            ("out".to_string(), 0.7),
        ];
        let lines = nodesets(&point, "xdut", band).unwrap();
        assert_eq!(lines.lines().count(), 3);
        assert!(lines.contains("v(xdut.low)") && lines.contains("v(xdut.high)") && lines.contains("v(out)"));
        assert!(!lines.contains("stack") && !lines.contains("top"));
        assert_eq!(nodesets(&point, "xdut", None).unwrap().lines().count(), 5);

        // a state with every node mid-rail holds nothing, so it fails
        let floating = vec![("xdut.a".to_string(), 0.35), ("out".to_string(), 0.3)];
        assert!(nodesets(&floating, "xdut", band).is_err());
    }

    #[test]
    fn state_file_must_end_at_the_stop_time() {
        let point = last_point(STATE, "t").unwrap();
        assert!(check_ends_at(&point, 1000.37, "t").is_ok());
        assert!(check_ends_at(&point, 1001.36, "t").is_ok());
        assert!(check_ends_at(&point, 1001.38, "t").unwrap_err().to_string().contains("not at the stop time"));
        assert!(check_ends_at(&point, 3000.37, "t").is_err());

        // a run given up at 66 ps, and a file without its time column
        let early = last_point(" time out\n 6.6472e-11 0.25\n", "t").unwrap();
        assert!(check_ends_at(&early, 1000.37, "t").is_err());
        let untimed = last_point(" clk out\n 1.00037e-09 0.7\n", "t").unwrap();
        assert!(check_ends_at(&untimed, 1000.37, "t").unwrap_err().to_string().contains("no time column"));
        let garbled = vec![("time".to_string(), f64::NAN)];
        assert!(check_ends_at(&garbled, 1000.37, "t").is_err());
    }

    #[test]
    fn garbled_or_empty_state_file_fails() {
        assert!(last_point("", "t").is_err());
        assert!(last_point(" time x\n", "t").is_err());
        assert!(last_point(" time x\n 1e-9 zz\n", "t").is_err());
        assert!(last_point(" time x\n 1e-9 0.1 0.2\n", "t").is_err());
        assert!(nodesets(&last_point(" time x\n 1e-9 0.1\n", "t").unwrap(), "xdut", None).is_err());
    }
}
