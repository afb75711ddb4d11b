// ============================================================================
// states.rs : state codes and transition lists from cell function
// ============================================================================

use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    FlipFlopRising,
    LatchHigh,
    LatchLow,
    ClockGate,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct State {
    pub clock: bool,
    pub data: bool,
    pub stored: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Toggle {
    Clock,
    Data,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transition {
    pub from: State,
    pub to: State,
    pub toggle: Toggle,
}

fn bit(value: bool) -> char {
    if value { '1' } else { '0' }
}

impl State {
    pub fn new(clock: bool, data: bool, stored: bool) -> State {
        State { clock, data, stored }
    }

    pub fn parse(code: &str) -> Option<State> {
        let bits: Vec<bool> = code
            .chars()
            .map(|c| match c {
                '0' => Some(false),
                '1' => Some(true),
                _ => None,
            })
            .collect::<Option<Vec<bool>>>()?;
        match bits.as_slice() {
            [clock, data, stored] => Some(State::new(*clock, *data, *stored)),
            _ => None,
        }
    }

    pub fn code(&self) -> String {
        [bit(self.clock), bit(self.data), bit(self.stored)].iter().collect()
    }
}

impl fmt::Display for State {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.code())
    }
}

impl fmt::Display for Transition {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}>{}", self.from, self.to)
    }
}

impl Transition {
    pub fn parse(code: &str, kind: Kind) -> Option<Transition> {
        let (from, to) = code.split_once('>')?;
        let (from, to) = (State::parse(from)?, State::parse(to)?);
        transitions(kind).into_iter().find(|t| t.from == from && t.to == to)
    }

    pub fn output_changes(&self, kind: Kind) -> bool {
        kind.output(self.from) != kind.output(self.to)
    }
}

// ----------------------------------------------------------------------------
// Cell function
// ----------------------------------------------------------------------------

impl Kind {
    // clock level at which the storage node follows the data pin; a flip-flop
    // has none, it samples on the rising edge
    pub fn transparent_level(self) -> Option<bool> {
        match self {
            Kind::FlipFlopRising => None,
            Kind::LatchHigh => Some(true),
            Kind::LatchLow | Kind::ClockGate => Some(false),
        }
    }

    pub fn opaque_level(self) -> bool {
        match self.transparent_level() {
            Some(level) => !level,
            None => true,
        }
    }

    pub fn is_transparent(self, clock: bool) -> bool {
        self.transparent_level() == Some(clock)
    }

    pub fn legal(self, state: State) -> bool {
        !self.is_transparent(state.clock) || state.stored == state.data
    }

    pub fn output(self, state: State) -> bool {
        match self {
            Kind::FlipFlopRising => !state.stored,
            Kind::LatchHigh | Kind::LatchLow => state.stored,
            Kind::ClockGate => state.clock && state.stored,
        }
    }

    pub fn next(self, from: State, toggle: Toggle) -> State {
        let mut to = from;
        match toggle {
            Toggle::Clock => to.clock = !from.clock,
            Toggle::Data => to.data = !from.data,
        }
        let captures = match self {
            Kind::FlipFlopRising => toggle == Toggle::Clock && to.clock,
            _ => self.is_transparent(to.clock),
        };
        if captures {
            to.stored = to.data;
        }
        to
    }
}

// ----------------------------------------------------------------------------
// Transition lists
// ----------------------------------------------------------------------------

// Columns follow the order of the energy tables of the study: clock edges
// first, then data edges. Within a group the study walks the states in a
// fixed order, which the keys below reproduce.
fn column_key(kind: Kind, t: &Transition) -> (u8, u8) {
    let s = t.from;
    let n = |a: bool, b: bool| (a as u8) * 2 + b as u8;
    let opaque = !kind.is_transparent(s.clock);
    match (kind, t.toggle) {
        (Kind::FlipFlopRising, Toggle::Clock) if !s.clock => (0, n(s.data, s.stored)),
        (Kind::FlipFlopRising, Toggle::Clock) => (1, n(s.stored, s.data)),
        (Kind::FlipFlopRising, Toggle::Data) => {
            let gray = [0, 3, 1, 2][n(s.clock, s.stored) as usize];
            (2 + s.data as u8, gray)
        }
        (_, Toggle::Clock) if opaque => (0, n(s.data, s.stored)),
        (_, Toggle::Clock) => (1, s.stored as u8),
        (_, Toggle::Data) if opaque => (2, n(s.data, s.stored)),
        (_, Toggle::Data) => (3, s.data as u8),
    }
}

pub fn legal_states(kind: Kind) -> Vec<State> {
    let mut states = Vec::new();
    for code in 0..8u8 {
        let state = State::new(code & 4 != 0, code & 2 != 0, code & 1 != 0);
        if kind.legal(state) {
            states.push(state);
        }
    }
    states
}

pub fn transitions(kind: Kind) -> Vec<Transition> {
    let mut list = Vec::new();
    for from in legal_states(kind) {
        for toggle in [Toggle::Clock, Toggle::Data] {
            list.push(Transition { from, to: kind.next(from, toggle), toggle });
        }
    }
    list.sort_by_key(|t| column_key(kind, t));
    list
}

#[cfg(test)]
mod tests {
    use super::*;

    fn codes(kind: Kind) -> Vec<String> {
        transitions(kind).iter().map(|t| t.to_string()).collect()
    }

    #[test]
    fn flip_flop_columns() {
        let expected = "000>100 001>100 010>111 011>111 100>000 110>010 101>001 111>011 \
                        000>010 100>110 101>111 001>011 010>000 110>100 111>101 011>001";
        assert_eq!(codes(Kind::FlipFlopRising).join(" "), expected);
    }

    #[test]
    fn high_latch_columns() {
        let expected = "000>100 001>100 010>111 011>111 100>000 111>011 \
                        000>010 001>011 010>000 011>001 100>111 111>100";
        assert_eq!(codes(Kind::LatchHigh).join(" "), expected);
    }

    #[test]
    fn low_latch_columns() {
        let expected = "100>000 101>000 110>011 111>011 000>100 011>111 \
                        100>110 101>111 110>100 111>101 000>011 011>000";
        assert_eq!(codes(Kind::LatchLow).join(" "), expected);
    }

    #[test]
    fn clock_gate_columns() {
        let expected = "100>000 101>000 110>011 111>011 000>100 011>111 \
                        100>110 101>111 110>100 111>101 000>011 011>000";
        assert_eq!(codes(Kind::ClockGate).join(" "), expected);
    }

    #[test]
    fn clock_gate_enabled_rise_moves_gclk() {
        let rise = Transition::parse("011>111", Kind::ClockGate).unwrap();
        assert!(rise.output_changes(Kind::ClockGate));
        let blocked = Transition::parse("000>100", Kind::ClockGate).unwrap();
        assert!(!blocked.output_changes(Kind::ClockGate));
    }

    #[test]
    fn counts_and_legality() {
        assert_eq!(transitions(Kind::FlipFlopRising).len(), 16);
        for kind in [Kind::LatchHigh, Kind::LatchLow, Kind::ClockGate] {
            assert_eq!(transitions(kind).len(), 12);
            assert!(!kind.legal(State::parse(if kind == Kind::LatchHigh { "110" } else { "010" }).unwrap()));
        }
        assert!(Transition::parse("110>111", Kind::LatchHigh).is_none());
        assert!(State::parse("01").is_none());
        assert!(State::parse("0a1").is_none());
    }

    #[test]
    fn flip_flop_output_follows_stored_bit_only() {
        let capture = Transition::parse("001>100", Kind::FlipFlopRising).unwrap();
        assert!(capture.output_changes(Kind::FlipFlopRising));
        let hold = Transition::parse("000>010", Kind::FlipFlopRising).unwrap();
        assert!(!hold.output_changes(Kind::FlipFlopRising));
    }
}
