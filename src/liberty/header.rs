// ============================================================================
// header.rs : kit NLDM library header, read and written
// ============================================================================

use super::parse::{read_library, Group, Value};
use anyhow::{anyhow, bail, Result};
use std::fmt::Write;
use std::path::Path;

pub const DELAY_TEMPLATE: &str = "delay_template_7x7";
pub const POWER_TEMPLATE: &str = "power_template_7x7";
pub const PASSIVE_TEMPLATE: &str = "passive_power_template_7x1";
pub const CONSTRAINT_TEMPLATE: &str = "constraint_template_7x7";

// First setup and hold grid of every pin, in ps on both axes, which gains
// points of the kit's index where the tables need them. The template holds
// the kit's whole index and every table its own. Both are converted to the
// kit's time unit when written.
pub const CONSTRAINT_INDEX_PS: [f64; 3] = [5.0, 40.0, 320.0];

// Slews of the kit's own constraint tables, on both axes
pub const KIT_INDEX_PS: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];

#[derive(Clone, Debug, PartialEq)]
pub struct LoadUnit {
    pub value: f64,
    pub unit: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct VoltageLevels {
    pub name: String,
    pub levels: Vec<(String, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
// A one-dimensional template has no variable_2 and an empty index_2
pub struct Template {
    pub name: String,
    pub variable_1: String,
    pub variable_2: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub library: String,
    pub delay_model: String,
    pub time_unit: String,
    pub time_unit_ps: f64,
    pub capacitive_load_unit: LoadUnit,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub voltage_unit: String,
    pub voltage_map: Vec<(String, f64)>,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub default_max_transition: f64,
    pub operating_conditions: Vec<OperatingConditions>,
    pub default_operating_conditions: String,
    pub input_voltage: Vec<VoltageLevels>,
    pub output_voltage: Vec<VoltageLevels>,
    pub delay_template: Template,
    pub power_template: Template,
    pub passive_template: Template,
}

// Index of the cell's own delay tables in the kit: the first cell_rise of
// its timing groups. The x2 flip-flop's loads run from 1.44 to 92.16 fF,
// twice the template's.
pub fn cell_delay_index(library: &Group, cell: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let found = library.group("cell", cell)?;
    for pin in found.children("pin") {
        for timing in pin.children("timing") {
            if let Some(table) = timing.children("cell_rise").next() {
                return Ok((table.numbers("index_1")?, table.numbers("index_2")?));
            }
        }
    }
    bail!("kit cell {cell} has no cell_rise table to take its index from")
}

pub fn read_header(path: impl AsRef<Path>) -> Result<Header> {
    Header::from_library(&read_library(path)?)
}

fn picoseconds(lib: &Group, unit: &str) -> Result<f64> {
    let split = unit.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(unit.len());
    let count = unit[..split].trim().parse::<f64>().ok();
    let scale = match &unit[split..] {
        "fs" => Some(1e-3),
        "ps" => Some(1.0),
        "ns" => Some(1e3),
        "us" => Some(1e6),
        _ => None,
    };
    match (count, scale) {
        (Some(count), Some(scale)) if count > 0.0 => Ok(count * scale),
        _ => {
            let line = lib.require("time_unit")?.line;
            bail!("{}: time_unit \"{unit}\" is not a time", lib.place(line))
        }
    }
}

fn pair(group: &Group, line: usize, values: &[Value]) -> Result<(String, f64)> {
    if let [name, value] = values {
        if let Some(number) = value.number() {
            return Ok((name.text().into_owned(), number));
        }
    }
    bail!("{}: expected a name and a number", group.place(line))
}

fn template(lib: &Group, kind: &str, name: &str) -> Result<Template> {
    let group = lib.group(kind, name)?;
    Ok(Template {
        name: name.to_string(),
        variable_1: group.text("variable_1")?,
        variable_2: Some(group.text("variable_2")?),
        index_1: group.numbers("index_1")?,
        index_2: group.numbers("index_2")?,
    })
}

fn template_1d(lib: &Group, kind: &str, name: &str) -> Result<Template> {
    let group = lib.group(kind, name)?;
    if let Some(second) = group.all("variable_2").next() {
        bail!("{}: template {name} has a second variable", group.place(second.line));
    }
    Ok(Template {
        name: name.to_string(),
        variable_1: group.text("variable_1")?,
        variable_2: None,
        index_1: group.numbers("index_1")?,
        index_2: Vec::new(),
    })
}

fn voltage_levels(lib: &Group, kind: &str) -> Result<Vec<VoltageLevels>> {
    let mut found = Vec::new();
    for group in lib.children(kind) {
        let mut levels = Vec::new();
        for attribute in &group.attributes {
            levels.push((attribute.name.clone(), group.number(&attribute.name)?));
        }
        found.push(VoltageLevels { name: group.name().to_string(), levels });
    }
    if found.is_empty() {
        bail!("{}: library {} has no {kind} group", lib.place(lib.line), lib.name());
    }
    Ok(found)
}

impl Header {
    pub fn from_library(lib: &Group) -> Result<Header> {
        if lib.kind != "library" {
            bail!("{}: expected a library group, found {}", lib.place(lib.line), lib.label());
        }

        // units
        let time_unit = lib.text("time_unit")?;
        let time_unit_ps = picoseconds(lib, &time_unit)?;
        let load = lib.require("capacitive_load_unit")?;
        let capacitive_load_unit = match load.values.as_slice() {
            [Value::Number(value), unit] => LoadUnit { value: *value, unit: unit.text().into_owned() },
            _ => bail!("{}: capacitive_load_unit needs a value and a unit", lib.place(load.line)),
        };
        let mut voltage_map = Vec::new();
        for entry in lib.all("voltage_map") {
            voltage_map.push(pair(lib, entry.line, &entry.values)?);
        }
        if voltage_map.is_empty() {
            lib.require("voltage_map")?;
        }

        // operating conditions
        let mut operating_conditions = Vec::new();
        for group in lib.children("operating_conditions") {
            operating_conditions.push(OperatingConditions {
                name: group.name().to_string(),
                process: group.number("process")?,
                temperature: group.number("temperature")?,
                voltage: group.number("voltage")?,
            });
        }
        let default_operating_conditions = lib.text("default_operating_conditions")?;
        if !operating_conditions.iter().any(|conditions| conditions.name == default_operating_conditions) {
            let line = lib.require("default_operating_conditions")?.line;
            bail!(
                "{}: default_operating_conditions {default_operating_conditions} names no operating_conditions group",
                lib.place(line)
            );
        }

        Ok(Header {
            library: lib.name().to_string(),
            delay_model: lib.text("delay_model")?,
            time_unit,
            time_unit_ps,
            capacitive_load_unit,
            current_unit: lib.text("current_unit")?,
            leakage_power_unit: lib.text("leakage_power_unit")?,
            pulling_resistance_unit: lib.text("pulling_resistance_unit")?,
            voltage_unit: lib.text("voltage_unit")?,
            voltage_map,
            nom_process: lib.number("nom_process")?,
            nom_temperature: lib.number("nom_temperature")?,
            nom_voltage: lib.number("nom_voltage")?,
            input_threshold_pct_rise: lib.number("input_threshold_pct_rise")?,
            input_threshold_pct_fall: lib.number("input_threshold_pct_fall")?,
            output_threshold_pct_rise: lib.number("output_threshold_pct_rise")?,
            output_threshold_pct_fall: lib.number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: lib.number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: lib.number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: lib.number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: lib.number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: lib.number("slew_derate_from_library")?,
            default_max_transition: lib.number("default_max_transition")?,
            operating_conditions,
            default_operating_conditions,
            input_voltage: voltage_levels(lib, "input_voltage")?,
            output_voltage: voltage_levels(lib, "output_voltage")?,
            delay_template: template(lib, "lu_table_template", DELAY_TEMPLATE)?,
            power_template: template(lib, "power_lut_template", POWER_TEMPLATE)?,
            passive_template: template_1d(lib, "power_lut_template", PASSIVE_TEMPLATE)?,
        })
    }

    pub fn voltage(&self, rail: &str) -> Result<f64> {
        self.voltage_map
            .iter()
            .find(|(name, _)| name == rail)
            .map(|(_, voltage)| *voltage)
            .ok_or_else(|| anyhow!("library {} has no voltage_map for {rail}", self.library))
    }

    // The text opens the library group and leaves it open for the cells, so
    // the caller writes the closing brace.
    pub fn write(&self, library_name: &str) -> String {
        let mut out = String::new();
        let list = |values: &[f64]| values.iter().map(f64::to_string).collect::<Vec<_>>().join(", ");
        let constraint_index: Vec<f64> =
            KIT_INDEX_PS.iter().map(|ps| ps / self.time_unit_ps).collect();

        // units
        let _ = writeln!(out, "library ({library_name}) {{");
        let _ = writeln!(out, "  delay_model : {};", self.delay_model);
        let load = &self.capacitive_load_unit;
        let _ = writeln!(out, "  capacitive_load_unit ({},{});", load.value, load.unit);
        for (name, unit) in [
            ("current_unit", &self.current_unit),
            ("leakage_power_unit", &self.leakage_power_unit),
            ("pulling_resistance_unit", &self.pulling_resistance_unit),
            ("time_unit", &self.time_unit),
            ("voltage_unit", &self.voltage_unit),
        ] {
            let _ = writeln!(out, "  {name} : \"{unit}\";");
        }
        for (rail, voltage) in &self.voltage_map {
            let _ = writeln!(out, "  voltage_map ({rail}, {voltage});");
        }

        // thresholds and nominal corner
        for (name, value) in [
            ("default_max_transition", self.default_max_transition),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("nom_process", self.nom_process),
            ("nom_temperature", self.nom_temperature),
            ("nom_voltage", self.nom_voltage),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("slew_derate_from_library", self.slew_derate_from_library),
            ("slew_lower_threshold_pct_fall", self.slew_lower_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_threshold_pct_rise),
            ("slew_upper_threshold_pct_fall", self.slew_upper_threshold_pct_fall),
            ("slew_upper_threshold_pct_rise", self.slew_upper_threshold_pct_rise),
        ] {
            let _ = writeln!(out, "  {name} : {value};");
        }

        // operating conditions
        for conditions in &self.operating_conditions {
            let _ = writeln!(out, "  operating_conditions ({}) {{", conditions.name);
            let _ = writeln!(out, "    process : {};", conditions.process);
            let _ = writeln!(out, "    temperature : {};", conditions.temperature);
            let _ = writeln!(out, "    voltage : {};", conditions.voltage);
            let _ = writeln!(out, "  }}");
        }
        let _ = writeln!(out, "  default_operating_conditions : {};", self.default_operating_conditions);

        // templates
        let constraint = Template {
            name: CONSTRAINT_TEMPLATE.to_string(),
            variable_1: "constrained_pin_transition".to_string(),
            variable_2: Some("related_pin_transition".to_string()),
            index_1: constraint_index.clone(),
            index_2: constraint_index,
        };
        for (kind, template) in [
            ("lu_table_template", &constraint),
            ("lu_table_template", &self.delay_template),
            ("power_lut_template", &self.power_template),
            ("power_lut_template", &self.passive_template),
        ] {
            let _ = writeln!(out, "  {kind} ({}) {{", template.name);
            let _ = writeln!(out, "    variable_1 : {};", template.variable_1);
            if let Some(variable_2) = &template.variable_2 {
                let _ = writeln!(out, "    variable_2 : {variable_2};");
            }
            let _ = writeln!(out, "    index_1 (\"{}\");", list(&template.index_1));
            if template.variable_2.is_some() {
                let _ = writeln!(out, "    index_2 (\"{}\");", list(&template.index_2));
            }
            let _ = writeln!(out, "  }}");
        }

        // signal levels
        for (kind, groups) in
            [("input_voltage", &self.input_voltage), ("output_voltage", &self.output_voltage)]
        {
            for group in groups {
                let _ = writeln!(out, "  {kind} ({}) {{", group.name);
                for (name, level) in &group.levels {
                    let _ = writeln!(out, "    {name} : {level};");
                }
                let _ = writeln!(out, "  }}");
            }
        }
        out
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::super::parse::parse_library;
    use super::*;

    fn kit_header() -> Header {
        let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME is not set");
        read_header(format!("{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"))
            .unwrap()
    }

    fn reread(text: &str) -> Result<Header> {
        Header::from_library(&parse_library(&format!("{text}}}\n"), "written.lib")?)
    }

    #[test]
    fn cell_index_comes_from_its_own_tables() {
        let text = "library (k) {\n cell (A) {\n  pin (Q) {\n   timing () {\n    cell_rise (delay_template_7x7) {\n     index_1 (\"5, 10, 20\");\n     index_2 (\"1.44, 2.88, 5.76\");\n     values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\");\n    }\n   }\n  }\n }\n cell (B) {\n  pin (Q) { direction : output; }\n }\n}\n";
        let library = super::super::parse::parse_library(text, "k.lib").unwrap();
        let (slews, loads) = cell_delay_index(&library, "A").unwrap();
        assert_eq!(slews, [5.0, 10.0, 20.0]);
        assert_eq!(loads, [1.44, 2.88, 5.76]);
        assert!(cell_delay_index(&library, "B").unwrap_err().to_string().contains("no cell_rise"));
        assert!(cell_delay_index(&library, "C").is_err());
    }

    #[test]
    fn kit_header_values() {
        let header = kit_header();
        let delay = [header.input_threshold_pct_rise, header.input_threshold_pct_fall];
        let output = [header.output_threshold_pct_rise, header.output_threshold_pct_fall];
        let lower = [header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall];
        let upper = [header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall];
        assert_eq!((delay, output, lower, upper), ([50.0; 2], [50.0; 2], [10.0; 2], [90.0; 2]));
        assert_eq!((header.time_unit.as_str(), header.time_unit_ps), ("1ps", 1.0));
        let load = &header.capacitive_load_unit;
        assert_eq!((load.value, load.unit.as_str()), (1.0, "ff"));
        assert_eq!((header.nom_voltage, header.voltage("VDD").unwrap()), (0.7, 0.7));
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.delay_template.index_2.len(), 7);
        assert_eq!(header.passive_template.index_1, header.delay_template.index_1);
        assert!(header.passive_template.variable_2.is_none());
    }

    #[test]
    fn written_header_reads_back() {
        let header = kit_header();
        let text = header.write(&header.library);
        assert_eq!(reread(&text).unwrap(), header);
        let renamed = reread(&header.write("charge_ledger_tt")).unwrap();
        assert_eq!(renamed.library, "charge_ledger_tt");

        let written = parse_library(&format!("{text}}}\n"), "written.lib").unwrap();
        let constraint = written.group("lu_table_template", CONSTRAINT_TEMPLATE).unwrap();
        assert_eq!(constraint.numbers("index_1").unwrap(), KIT_INDEX_PS);
        assert_eq!(constraint.numbers("index_2").unwrap(), KIT_INDEX_PS);
    }

    #[test]
    fn missing_or_garbled_header_fails() {
        let text = kit_header().write("nokit");
        let without = text.replace("  time_unit : \"1ps\";\n", "");
        let message = format!("{:#}", reread(&without).unwrap_err());
        assert!(message.contains("written.lib:1:") && message.contains("time_unit"), "{message}");
        let parsec = text.replace("\"1ps\"", "\"1pc\"");
        assert!(format!("{:#}", reread(&parsec).unwrap_err()).contains("time_unit \"1pc\""));
        let missing = format!("{:#}", read_header("nokit/missing.lib").unwrap_err());
        assert!(missing.contains("nokit/missing.lib"), "{missing}");
    }
}
