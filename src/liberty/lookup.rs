// ============================================================================
// lookup.rs : NLDM table value between and past grid points
// ============================================================================

use super::parse::Table;
use anyhow::{bail, Result};

// Position on one axis: the interval's lower index and the fraction across
// it. Past either end the end interval is extended, as STA tools do, so a
// slew below the first index point is extrapolated, not clamped.
fn position(index: &[f64], value: f64, axis: &str) -> Result<(usize, f64)> {
    if !value.is_finite() {
        bail!("{axis} value {value} is not a number");
    }
    if index.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("{axis} index is not strictly increasing");
    }
    match index.len() {
        0 => bail!("{axis} index is empty"),
        1 => Ok((0, 0.0)),
        count => {
            let lower = index[..count - 1].iter().rposition(|&point| point <= value).unwrap_or(0);
            let fraction = (value - index[lower]) / (index[lower + 1] - index[lower]);
            Ok((lower, fraction))
        }
    }
}

// A one-axis table (power on slew) takes `second` as None; a two-axis table
// (slew and load) needs both.
pub fn lookup(table: &Table, first: f64, second: Option<f64>) -> Result<f64> {
    let (rows, columns) = if table.index_2.is_empty() { (1, table.index_1.len()) } else { (table.index_1.len(), table.index_2.len()) };
    if table.values.len() != rows || table.values.iter().any(|row| row.len() != columns) {
        bail!("table values are not {rows} by {columns} as its index needs");
    }

    // one axis
    if table.index_2.is_empty() {
        if second.is_some() {
            bail!("table has no index_2 for a second value");
        }
        let (lower, fraction) = position(&table.index_1, first, "index_1")?;
        let row = &table.values[0];
        let upper = (lower + 1).min(columns - 1);
        return Ok(row[lower] + fraction * (row[upper] - row[lower]));
    }

    // two axes
    let Some(second) = second else {
        bail!("table has an index_2 but no second value was given");
    };
    let (row, across_rows) = position(&table.index_1, first, "index_1")?;
    let (column, across_columns) = position(&table.index_2, second, "index_2")?;
    let next_row = (row + 1).min(rows - 1);
    let next_column = (column + 1).min(columns - 1);
    let value = |r: usize, c: usize| table.values[r][c];
    let low = value(row, column) + across_columns * (value(row, next_column) - value(row, column));
    let high = value(next_row, column) + across_columns * (value(next_row, next_column) - value(next_row, column));
    Ok(low + across_rows * (high - low))
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners all differ: 1, 2, 5, 9 on a 3 by 3 grid with unequal steps
    fn grid() -> Table {
        Table {
            index_1: vec![5.0, 10.0, 30.0],
            index_2: vec![1.0, 2.0, 6.0],
            values: vec![vec![1.0, 1.5, 2.0], vec![3.0, 4.0, 6.0], vec![5.0, 6.5, 9.0]],
        }
    }

    // value of a plane through three grid points, written out for each case
    #[test]
    fn off_grid_in_both_axes() {
        // first interval of both axes, a quarter and half across
        let value = lookup(&grid(), 6.25, Some(1.5)).unwrap();
        let low = 1.0 + 0.5 * (1.5 - 1.0);
        let high = 3.0 + 0.5 * (4.0 - 3.0);
        assert!((value - (low + 0.25 * (high - low))).abs() < 1e-12, "{value}");
    }

    #[test]
    fn last_interval_of_both_axes() {
        // 20 ps is half way from 10 to 30, 5 fF three quarters from 2 to 6
        let value = lookup(&grid(), 20.0, Some(5.0)).unwrap();
        let low = 4.0 + 0.75 * (6.0 - 4.0);
        let high = 6.5 + 0.75 * (9.0 - 6.5);
        assert!((value - (low + 0.5 * (high - low))).abs() < 1e-12, "{value}");
        assert_eq!(lookup(&grid(), 30.0, Some(6.0)).unwrap(), 9.0);
        assert_eq!(lookup(&grid(), 5.0, Some(1.0)).unwrap(), 1.0);
        assert_eq!(lookup(&grid(), 10.0, Some(2.0)).unwrap(), 4.0);
    }

    #[test]
    fn past_either_end_extends_the_end_interval() {
        // 4 ps lies a fifth of the first interval below 5 ps
        let below = lookup(&grid(), 4.0, Some(1.0)).unwrap();
        assert!((below - (1.0 - 0.2 * 2.0)).abs() < 1e-12, "{below}");
        // 8 fF lies half the last interval past 6 fF
        let above = lookup(&grid(), 30.0, Some(8.0)).unwrap();
        assert!((above - (9.0 + 0.5 * 2.5)).abs() < 1e-12, "{above}");
    }

    #[test]
    fn one_axis_table() {
        let table = Table { index_1: vec![5.0, 10.0, 20.0, 40.0], index_2: vec![], values: vec![vec![0.4, 0.5, 0.3, 0.9]] };
        assert!((lookup(&table, 7.5, None).unwrap() - 0.45).abs() < 1e-12);
        // last interval, and past it
        assert!((lookup(&table, 35.0, None).unwrap() - (0.3 + 0.75 * 0.6)).abs() < 1e-12);
        assert!((lookup(&table, 50.0, None).unwrap() - (0.9 + 0.5 * 0.6)).abs() < 1e-12);
        assert!((lookup(&table, 4.0, None).unwrap() - (0.4 - 0.2 * 0.1)).abs() < 1e-12);
        assert!(lookup(&table, 7.5, Some(1.0)).is_err());
        let single = Table { index_1: vec![5.0], index_2: vec![], values: vec![vec![0.7]] };
        assert_eq!(lookup(&single, 80.0, None).unwrap(), 0.7);
    }

    #[test]
    fn garbled_tables_and_values_fail() {
        assert!(lookup(&grid(), 6.0, None).is_err());
        assert!(lookup(&grid(), f64::NAN, Some(1.0)).is_err());
        let mut short = grid();
        short.values[1].pop();
        assert!(lookup(&short, 6.0, Some(1.0)).is_err());
        let mut unordered = grid();
        unordered.index_2 = vec![1.0, 6.0, 2.0];
        assert!(lookup(&unordered, 6.0, Some(1.0)).is_err());
        let empty = Table { index_1: vec![], index_2: vec![], values: vec![vec![]] };
        assert!(lookup(&empty, 6.0, None).is_err());
    }
}
