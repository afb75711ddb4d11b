// ============================================================================
// states.rs : state codes and transition lists from cell function
// ============================================================================

use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    FlipFlopRising,
    LatchHigh,
    LatchLow,
    // clock gate: latch transparent low on ENA or SE (side pin 0), then AND
    ClockGate,
    // scan flip-flop: rising edge, captures SI (side pin 1) when SE (side
    // pin 0) is high and D when it is low
    ScanFlipFlopRising,
}

// The clock and data bits are pin levels, the stored bit is the cell's state
// variable IQ, and `side` holds the levels of the cell's side pins (bit i for
// side pin i, in the order of the cell's pin list), of which there are
// `sides`. A code is written clock, data, stored, then the side pins.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct State {
    pub clock: bool,
    pub data: bool,
    pub stored: bool,
    pub side: u8,
    pub sides: u8,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Toggle {
    Clock,
    Data,
    Side(u8),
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

// Side pins of the cells; a cell with more would need a wider code
pub const MAX_SIDES: u8 = 2;

impl State {
    pub fn new(clock: bool, data: bool, stored: bool) -> State {
        State { clock, data, stored, side: 0, sides: 0 }
    }

    // A state of a cell with side pins, all low
    pub fn with_sides(clock: bool, data: bool, stored: bool, sides: u8) -> State {
        State { clock, data, stored, side: 0, sides }
    }

    pub fn side_level(&self, index: u8) -> bool {
        self.side & (1 << index) != 0
    }

    pub fn set_side(&mut self, index: u8, high: bool) {
        if high {
            self.side |= 1 << index;
        } else {
            self.side &= !(1 << index);
        }
    }

    pub fn level(&self, toggle: Toggle) -> bool {
        match toggle {
            Toggle::Clock => self.clock,
            Toggle::Data => self.data,
            Toggle::Side(index) => self.side_level(index),
        }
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
        if bits.len() < 3 || bits.len() > 3 + MAX_SIDES as usize {
            return None;
        }
        let mut state = State::with_sides(bits[0], bits[1], bits[2], (bits.len() - 3) as u8);
        for (index, high) in bits[3..].iter().enumerate() {
            state.set_side(index as u8, *high);
        }
        Some(state)
    }

    pub fn code(&self) -> String {
        let mut code: String = [bit(self.clock), bit(self.data), bit(self.stored)].iter().collect();
        for index in 0..self.sides {
            code.push(bit(self.side_level(index)));
        }
        code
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

    // One of the study's columns: the side pins at their functional levels
    pub fn in_study(&self, kind: Kind) -> bool {
        study_key(kind, self).is_some()
    }
}

// ----------------------------------------------------------------------------
// Cell function
// ----------------------------------------------------------------------------

impl Kind {
    pub fn sides(self) -> u8 {
        match self {
            Kind::FlipFlopRising | Kind::LatchHigh | Kind::LatchLow => 0,
            Kind::ClockGate => 1,
            Kind::ScanFlipFlopRising => 2,
        }
    }

    // clock level at which the storage node follows its input; a flip-flop
    // has none, it samples on the rising edge
    pub fn transparent_level(self) -> Option<bool> {
        match self {
            Kind::FlipFlopRising | Kind::ScanFlipFlopRising => None,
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

    // The level that the storage takes when it captures: the data pin, ENA
    // or SE for the clock gate, SI or D by SE for the scan flip-flop
    pub fn input(self, state: State) -> bool {
        match self {
            Kind::FlipFlopRising | Kind::LatchHigh | Kind::LatchLow => state.data,
            Kind::ClockGate => state.data || state.side_level(0),
            Kind::ScanFlipFlopRising => {
                if state.side_level(0) {
                    state.side_level(1)
                } else {
                    state.data
                }
            }
        }
    }

    pub fn legal(self, state: State) -> bool {
        state.sides == self.sides() && (!self.is_transparent(state.clock) || state.stored == self.input(state))
    }

    pub fn output(self, state: State) -> bool {
        match self {
            Kind::FlipFlopRising | Kind::ScanFlipFlopRising => !state.stored,
            Kind::LatchHigh | Kind::LatchLow => state.stored,
            Kind::ClockGate => state.clock && state.stored,
        }
    }

    pub fn next(self, from: State, toggle: Toggle) -> State {
        let mut to = from;
        match toggle {
            Toggle::Clock => to.clock = !from.clock,
            Toggle::Data => to.data = !from.data,
            Toggle::Side(index) => to.set_side(index, !from.side_level(index)),
        }
        let captures = match self.transparent_level() {
            None => toggle == Toggle::Clock && to.clock,
            Some(_) => self.is_transparent(to.clock),
        };
        if captures {
            to.stored = self.input(to);
        }
        to
    }

    // Every pin a transition may toggle
    pub fn toggles(self) -> Vec<Toggle> {
        let mut list = vec![Toggle::Clock, Toggle::Data];
        list.extend((0..self.sides()).map(Toggle::Side));
        list
    }
}

// ----------------------------------------------------------------------------
// Transition lists
// ----------------------------------------------------------------------------

// Columns follow the order of the energy tables of the study: clock edges
// first, then data edges. Within a group the study walks the states in a
// fixed order, which the keys below reproduce. `kind` is one of the three
// kinds of the study, and the state's data bit is the pin that carries data.
fn column_key(kind: Kind, s: State, toggle: Toggle) -> (u8, u8) {
    let n = |a: bool, b: bool| (a as u8) * 2 + b as u8;
    let opaque = !kind.is_transparent(s.clock);
    match (kind, toggle) {
        (Kind::FlipFlopRising, Toggle::Clock) if !s.clock => (0, n(s.data, s.stored)),
        (Kind::FlipFlopRising, Toggle::Clock) => (1, n(s.stored, s.data)),
        (Kind::FlipFlopRising, _) => {
            let gray = [0, 3, 1, 2][n(s.clock, s.stored) as usize];
            (2 + s.data as u8, gray)
        }
        (_, Toggle::Clock) if opaque => (0, n(s.data, s.stored)),
        (_, Toggle::Clock) => (1, s.stored as u8),
        (_, _) if opaque => (2, n(s.data, s.stored)),
        (_, _) => (3, s.data as u8),
    }
}

// Place of a transition among the study's columns, or none when a side pin
// sits off its functional level or toggles. The scan flip-flop has two sets
// of the flip-flop's 16: SE low with SI low and data on D, then SE high with
// D low and data on SI. The clock gate has the low latch's 12 with SE low.
fn study_key(kind: Kind, t: &Transition) -> Option<(u8, u8, u8)> {
    let s = t.from;
    match kind {
        Kind::FlipFlopRising | Kind::LatchHigh | Kind::LatchLow => {
            let (a, b) = column_key(kind, s, t.toggle);
            Some((0, a, b))
        }
        Kind::ClockGate => {
            if s.side_level(0) || matches!(t.toggle, Toggle::Side(_)) {
                return None;
            }
            let (a, b) = column_key(Kind::LatchLow, State::new(s.clock, s.data, s.stored), t.toggle);
            Some((0, a, b))
        }
        Kind::ScanFlipFlopRising => {
            let (se, si) = (s.side_level(0), s.side_level(1));
            match (se, t.toggle) {
                (false, Toggle::Clock | Toggle::Data) if !si => {
                    let (a, b) = column_key(Kind::FlipFlopRising, State::new(s.clock, s.data, s.stored), t.toggle);
                    Some((0, a, b))
                }
                (true, Toggle::Clock | Toggle::Side(1)) if !s.data => {
                    let toggle = if t.toggle == Toggle::Clock { Toggle::Clock } else { Toggle::Data };
                    let (a, b) = column_key(Kind::FlipFlopRising, State::new(s.clock, si, s.stored), toggle);
                    Some((1, a, b))
                }
                _ => None,
            }
        }
    }
}

// The study's columns come first; the rest follow by toggled pin (clock,
// data, then each side pin) and by the from-state's code
fn order_key(kind: Kind, t: &Transition) -> (u8, u8, u8) {
    match study_key(kind, t) {
        Some(key) => key,
        None => {
            let pin = match t.toggle {
                Toggle::Clock => 0,
                Toggle::Data => 1,
                Toggle::Side(index) => 2 + index,
            };
            let s = t.from;
            let code = (s.clock as u8) << 6 | (s.data as u8) << 5 | (s.stored as u8) << 4 | s.side;
            (2, pin, code)
        }
    }
}

pub fn legal_states(kind: Kind) -> Vec<State> {
    let sides = kind.sides();
    let mut states = Vec::new();
    for code in 0..(8u8 << sides) {
        let top = code >> sides;
        let mut state = State::with_sides(top & 4 != 0, top & 2 != 0, top & 1 != 0, sides);
        for index in 0..sides {
            state.set_side(index, code & (1 << index) != 0);
        }
        if kind.legal(state) {
            states.push(state);
        }
    }
    states
}

pub fn transitions(kind: Kind) -> Vec<Transition> {
    let mut list = Vec::new();
    for from in legal_states(kind) {
        for toggle in kind.toggles() {
            list.push(Transition { from, to: kind.next(from, toggle), toggle });
        }
    }
    list.sort_by_key(|t| order_key(kind, t));
    list
}

// The transitions of the study's columns, in their order
pub fn study_transitions(kind: Kind) -> Vec<Transition> {
    transitions(kind).into_iter().filter(|t| t.in_study(kind)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn codes(kind: Kind) -> Vec<String> {
        transitions(kind).iter().map(|t| t.to_string()).collect()
    }

    #[test]
    fn flip_flop_columns() {
        assert_eq!(codes(Kind::FlipFlopRising), FLIP_FLOP.split_whitespace().collect::<Vec<_>>());
    }

    #[test]
    fn high_latch_columns() {
        let expected = "000>100 001>100 010>111 011>111 100>000 111>011 \
                        000>010 001>011 010>000 011>001 100>111 111>100";
        assert_eq!(codes(Kind::LatchHigh).join(" "), expected);
    }

    #[test]
    fn low_latch_columns() {
        assert_eq!(codes(Kind::LatchLow), LOW_LATCH.split_whitespace().collect::<Vec<_>>());
    }

    const FLIP_FLOP: &str = "000>100 001>100 010>111 011>111 100>000 110>010 101>001 111>011 \
                             000>010 100>110 101>111 001>011 010>000 110>100 111>101 011>001";
    const LOW_LATCH: &str = "100>000 101>000 110>011 111>011 000>100 011>111 \
                             100>110 101>111 110>100 111>101 000>011 011>000";

    #[test]
    fn clock_gate_study_columns_come_first() {
        // SE low, data on ENA: the low latch's columns with SE appended
        let expected: Vec<String> = LOW_LATCH.split_whitespace().map(|t| t.replace('>', "0>") + "0").collect();
        let all = codes(Kind::ClockGate);
        assert_eq!(all[..12], expected[..]);
        assert_eq!(study_transitions(Kind::ClockGate).len(), 12);
        assert!(all[12..].iter().all(|c| !expected.contains(c)));
    }

    #[test]
    fn scan_flip_flop_study_columns_come_first() {
        // SE low with SI low and data on D, then SE high with D low and data on SI
        let with_d: Vec<String> = FLIP_FLOP.split_whitespace().map(|t| t.replace('>', "00>") + "00").collect();
        let on_si = |code: &str| {
            let b: Vec<char> = code.chars().collect();
            format!("{}0{}1{}", b[0], b[2], b[1])
        };
        let with_si: Vec<String> = FLIP_FLOP
            .split_whitespace()
            .map(|t| {
                let (from, to) = t.split_once('>').unwrap();
                format!("{}>{}", on_si(from), on_si(to))
            })
            .collect();
        let all = codes(Kind::ScanFlipFlopRising);
        assert_eq!(all[..16], with_d[..]);
        assert_eq!(all[16..32], with_si[..]);
        assert_eq!(study_transitions(Kind::ScanFlipFlopRising).len(), 32);
        // the first SI column: clock rise with SI high captures SI
        let capture = Transition::parse("00011>10111", Kind::ScanFlipFlopRising).unwrap();
        assert!(capture.output_changes(Kind::ScanFlipFlopRising));
    }

    // counts of (transitions, clock, data, side pin 0, side pin 1, output changes)
    fn tally(kind: Kind) -> [usize; 6] {
        let list = transitions(kind);
        let pin = |t: Toggle| list.iter().filter(|x| x.toggle == t).count();
        [list.len(), pin(Toggle::Clock), pin(Toggle::Data), pin(Toggle::Side(0)), pin(Toggle::Side(1)), list.iter().filter(|t| t.output_changes(kind)).count()]
    }

    #[test]
    fn counts_of_every_kind() {
        assert_eq!(legal_states(Kind::FlipFlopRising).len(), 8);
        assert_eq!(legal_states(Kind::LatchHigh).len(), 6);
        assert_eq!(legal_states(Kind::ClockGate).len(), 12);
        assert_eq!(legal_states(Kind::ScanFlipFlopRising).len(), 32);
        assert_eq!(tally(Kind::FlipFlopRising), [16, 8, 8, 0, 0, 2]);
        assert_eq!(tally(Kind::LatchHigh), [12, 6, 6, 0, 0, 4]);
        assert_eq!(tally(Kind::LatchLow), [12, 6, 6, 0, 0, 4]);
        // GCLK moves on the clock edges of enabled states only
        // (three enabled rises from the low clock, four falls from the high)
        assert_eq!(tally(Kind::ClockGate), [36, 12, 12, 12, 0, 7]);
        // QN moves when a rising clock captures the other level
        assert_eq!(tally(Kind::ScanFlipFlopRising), [128, 32, 32, 32, 32, 8]);
        for kind in [Kind::FlipFlopRising, Kind::LatchHigh, Kind::LatchLow, Kind::ClockGate, Kind::ScanFlipFlopRising] {
            let list = transitions(kind);
            for t in &list {
                assert!(kind.legal(t.from) && kind.legal(t.to), "{kind:?} {t}");
                assert_eq!(Transition::parse(&t.to_string(), kind), Some(*t));
            }
            let study = study_transitions(kind);
            assert_eq!(list[..study.len()], study[..]);
        }
    }

    #[test]
    fn clock_gate_latch_takes_ena_or_se() {
        // clock low, ENA low, SE high: the latch holds 1 and a clock rise passes
        let rise = Transition::parse("0011>1011", Kind::ClockGate).unwrap();
        assert!(rise.output_changes(Kind::ClockGate));
        assert!(!Kind::ClockGate.legal(State::parse("0001").unwrap()));
        // SE falls while transparent with ENA low: the latch follows to 0
        let fall = Transition::parse("0011>0000", Kind::ClockGate).unwrap();
        assert_eq!(fall.toggle, Toggle::Side(0));
        // the same with the clock high is held
        assert!(Transition::parse("1011>1010", Kind::ClockGate).is_some());
        // an enabled clock rise moves GCLK, a blocked one does not
        assert!(Transition::parse("0110>1110", Kind::ClockGate).unwrap().output_changes(Kind::ClockGate));
        assert!(!Transition::parse("0000>1000", Kind::ClockGate).unwrap().output_changes(Kind::ClockGate));
    }

    #[test]
    fn scan_flip_flop_captures_by_se() {
        let k = Kind::ScanFlipFlopRising;
        // D high, SE low, SI low: a rising clock stores 1
        assert_eq!(k.next(State::parse("01000").unwrap(), Toggle::Clock).code(), "11100");
        // D high, SE high, SI low: it stores 0
        assert_eq!(k.next(State::parse("01110").unwrap(), Toggle::Clock).code(), "11010");
        // D low, SE high, SI high: it stores 1
        assert_eq!(k.next(State::parse("00011").unwrap(), Toggle::Clock).code(), "10111");
        // side and data edges never capture
        assert_eq!(k.next(State::parse("00011").unwrap(), Toggle::Side(0)).code(), "00001");
        assert!(State::parse("000111").is_none());
        assert!(!k.legal(State::parse("000").unwrap()));
    }

    #[test]
    fn counts_and_legality() {
        assert_eq!(transitions(Kind::FlipFlopRising).len(), 16);
        for kind in [Kind::LatchHigh, Kind::LatchLow] {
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
