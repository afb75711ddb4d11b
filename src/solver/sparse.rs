// ============================================================================
// sparse.rs : sparse LU on a fixed pattern with faer fallback
// ============================================================================

// Every solve first tries an LU with diagonal pivots in a static fill-reducing
// order, whose pattern and index maps are built once per circuit. A pivot
// that fails the tolerance hands that solve to faer's LU with row pivoting.
// Voltage source branches have a zero diagonal, so the caller names them and
// each is paired with one of its nodes for the static order.

use std::collections::BTreeSet;

use anyhow::{anyhow, bail, Result};
use faer::dyn_stack::{MemBuffer, MemStack, StackReq};
use faer::sparse::linalg::lu::{factorize_symbolic_lu, LuSymbolicParams, NumericLu, SymbolicLu};
use faer::sparse::linalg::{LuError, SupernodalThreshold};
use faer::sparse::{SparseColMatRef, SymbolicSparseColMat};
use faer::{Conj, MatMut, Par};

// Smallest static pivot, relative to the largest entry of its column or of
// its row in the active submatrix. Either bound keeps each update within 1e3
// times an entry already there, as threshold pivoting does at KLU's default
// tolerance of 1e-3. The row bound is needed for source branches, whose +1
// pivot shares its column with up to 1e5 S of node conductance while the
// rest of the branch row is empty.
const PIVOT_TOLERANCE: f64 = 1e-3;

// ----------------------------------------------------------------------------
// System
// ----------------------------------------------------------------------------

pub struct SparseSystem {
    n: usize,
    // compressed columns, rows sorted and unique within each column
    pattern: SymbolicSparseColMat<usize>,
    // one value per pattern entry, in the order of `pattern`
    values: Vec<f64>,
    fast: Option<StaticLu>,
    fallbacks: usize,
    // the last solve left static factors that a later right-hand side can use
    factors_kept: bool,
    symbolic: SymbolicLu<usize>,
    numeric: NumericLu<usize, f64>,
    // large enough for the numeric factorisation and for the solve
    scratch: MemBuffer,
}

impl SparseSystem {
    // n unknowns; `pattern` holds every (row, col) the stamps will touch.
    // Duplicates are allowed and the diagonal is added when missing.
    pub fn new(n: usize, pattern: &[(usize, usize)]) -> Result<SparseSystem> {
        SparseSystem::build(n, pattern, &[], SupernodalThreshold::AUTO)
    }

    // As `new`, with the unknowns that are voltage source branch currents.
    // Each is paired with a node that it couples to in both directions.
    pub fn with_branches(n: usize, pattern: &[(usize, usize)], branches: &[usize]) -> Result<SparseSystem> {
        SparseSystem::build(n, pattern, branches, SupernodalThreshold::AUTO)
    }

    // As `new` on faer alone, with its choice between the simplicial and the
    // supernodal factorisation given; the tests use it to run both.
    #[cfg(test)]
    fn with_threshold(n: usize, pattern: &[(usize, usize)], threshold: SupernodalThreshold) -> Result<SparseSystem> {
        let mut system = SparseSystem::build(n, pattern, &[], threshold)?;
        system.fast = None;
        Ok(system)
    }

    fn build(n: usize, pattern: &[(usize, usize)], branches: &[usize], threshold: SupernodalThreshold) -> Result<SparseSystem> {
        if n == 0 {
            bail!("a sparse system needs at least one unknown");
        }
        if let Some(&(row, col)) = pattern.iter().find(|&&(row, col)| row >= n || col >= n) {
            bail!("pattern entry ({row}, {col}) lies outside a system of {n} unknowns");
        }
        let mut named = vec![false; n];
        for &branch in branches {
            if branch >= n {
                bail!("branch {branch} lies outside a system of {n} unknowns");
            }
            if named[branch] {
                bail!("branch {branch} is named twice");
            }
            named[branch] = true;
        }

        // (col, row) pairs sorted column by column, duplicates removed
        let mut entries: Vec<(usize, usize)> = pattern.iter().map(|&(row, col)| (col, row)).collect();
        entries.extend((0..n).map(|i| (i, i)));
        entries.sort_unstable();
        entries.dedup();

        let mut col_ptr = vec![0usize; n + 1];
        for &(col, _) in &entries {
            col_ptr[col + 1] += 1;
        }
        for col in 0..n {
            col_ptr[col + 1] += col_ptr[col];
        }
        let row_idx: Vec<usize> = entries.iter().map(|&(_, row)| row).collect();
        let nnz = row_idx.len();
        let fast = StaticLu::new(n, &col_ptr, &row_idx, branches);
        let pattern = SymbolicSparseColMat::new_checked(n, n, col_ptr, None, row_idx);

        let params = LuSymbolicParams { supernodal_flop_ratio_threshold: threshold, ..Default::default() };
        let symbolic = factorize_symbolic_lu(pattern.as_ref(), params)
            .map_err(|e| anyhow!("symbolic LU of the {n}-unknown pattern failed: {e:?}"))?;

        let scratch_req = StackReq::any_of(&[
            symbolic.factorize_numeric_lu_scratch::<f64>(Par::Seq, Default::default()),
            symbolic.solve_in_place_scratch::<f64>(1, Par::Seq),
        ]);
        let scratch = MemBuffer::try_new(scratch_req)
            .map_err(|_| anyhow!("no memory for the scratch of a {n}-unknown sparse LU"))?;

        Ok(SparseSystem {
            n,
            pattern,
            values: vec![0.0; nnz],
            fast: Some(fast),
            fallbacks: 0,
            factors_kept: false,
            symbolic,
            numeric: NumericLu::new(),
            scratch,
        })
    }

    pub fn size(&self) -> usize {
        self.n
    }

    // Solves that the static LU refused and faer did instead
    pub fn fallbacks(&self) -> usize {
        self.fallbacks
    }

    // Index of (row, col) in the value array
    pub fn slot(&self, row: usize, col: usize) -> Result<usize> {
        if row >= self.n || col >= self.n {
            bail!("entry ({row}, {col}) lies outside a system of {} unknowns", self.n);
        }
        let pattern = self.pattern.as_ref();
        let start = pattern.col_ptr()[col];
        let rows = &pattern.row_idx()[start..pattern.col_ptr()[col + 1]];
        match rows.binary_search(&row) {
            Ok(k) => Ok(start + k),
            Err(_) => bail!("entry ({row}, {col}) is not in the sparse pattern"),
        }
    }

    // All values to zero, pattern kept
    pub fn clear(&mut self) {
        self.values.fill(0.0);
    }

    pub fn add(&mut self, slot: usize, value: f64) {
        self.values[slot] += value;
    }

    // Numeric LU of the current values, then the solution in place of `rhs`.
    // On an error `rhs` holds no useful values.
    pub fn solve(&mut self, rhs: &mut [f64]) -> Result<()> {
        let n = self.n;
        if rhs.len() != n {
            bail!("right-hand side has {} entries for a system of {n} unknowns", rhs.len());
        }
        if let Some(slot) = self.values.iter().position(|v| !v.is_finite()) {
            let (row, col) = self.entry_of(slot);
            bail!("matrix entry ({row}, {col}) is {}", self.values[slot]);
        }
        if let Some(i) = rhs.iter().position(|v| !v.is_finite()) {
            bail!("right-hand side entry {i} is {}", rhs[i]);
        }

        self.factors_kept = false;
        if let Some(fast) = &mut self.fast {
            if fast.factorise(&self.values) && fast.solve(rhs) {
                self.factors_kept = true;
                return Ok(());
            }
            self.fallbacks += 1;
        }
        self.solve_pivoting(rhs)
    }

    // Solution with the factors of the last solve, whatever the values have
    // become since; false when that solve left no static factors to reuse
    pub fn solve_again(&mut self, rhs: &mut [f64]) -> Result<bool> {
        if rhs.len() != self.n {
            bail!("right-hand side has {} entries for a system of {} unknowns", rhs.len(), self.n);
        }
        if !self.factors_kept || rhs.iter().any(|v| !v.is_finite()) {
            return Ok(false);
        }
        match &mut self.fast {
            Some(fast) => Ok(fast.solve(rhs)),
            None => Ok(false),
        }
    }

    // faer divides by a zero pivot instead of reporting it, so a singular
    // matrix is caught as a non-finite entry of the solution.
    fn solve_pivoting(&mut self, rhs: &mut [f64]) -> Result<()> {
        let n = self.n;
        let matrix = SparseColMatRef::new(self.pattern.as_ref(), &self.values);
        let stack = MemStack::new(&mut self.scratch);
        let lu = self
            .symbolic
            .factorize_numeric_lu(&mut self.numeric, matrix, Par::Seq, stack, Default::default())
            .map_err(|e| match e {
                LuError::SymbolicSingular { index } => {
                    anyhow!("matrix is structurally singular: no pivot at step {index} of the LU")
                }
                LuError::Generic(e) => anyhow!("numeric LU of the {n}-unknown matrix failed: {e:?}"),
            })?;
        let stack = MemStack::new(&mut self.scratch);
        lu.solve_in_place_with_conj(Conj::No, MatMut::from_column_major_slice_mut(rhs, n, 1), Par::Seq, stack);

        if let Some(i) = rhs.iter().position(|v| !v.is_finite()) {
            bail!("matrix is singular or nearly so: unknown {i} of the solution is {}", rhs[i]);
        }
        Ok(())
    }

    // (row, col) of a slot
    fn entry_of(&self, slot: usize) -> (usize, usize) {
        let pattern = self.pattern.as_ref();
        let col = pattern.col_ptr().partition_point(|&start| start <= slot) - 1;
        (pattern.row_idx()[slot], col)
    }
}

// ----------------------------------------------------------------------------
// Static LU
// ----------------------------------------------------------------------------

// Positions are the steps of the elimination. Static row k is the row that
// pivots at position k unless a pair exchanges it.
//
// A grounded source has a branch row and column that hold only the +1
// coupling to its node. Its branch row pivots on the node column and its
// node row on the branch column, ahead of all other steps, which fills
// nothing even on a supply rail. The branch diagonal is left out of the
// pattern for this, and a value there sends the solve to faer.
//
// Any other paired source is one vertex of the ordering, with its node at
// position k and its branch at k + 1. Both rows carry the union of their
// patterns, so either may pivot at step k and the choice is made per solve.
//
// The row bound of a pivot is only known once its row of U is complete, so
// pivots that fail the column bound are listed and checked at the end.
struct StaticLu {
    // original column of each position and original row of each static row
    column: Vec<usize>,
    row: Vec<usize>,
    // value slots of each original column, and the static row of every slot
    slot_start: Vec<usize>,
    slot_row: Vec<usize>,
    // Diagonal slots of grounded branches, outside the pattern of L and U.
    // They must hold zero and are still scattered, which adds exact zeros.
    empty: Vec<usize>,
    // position k is the node of a floating pair, and its branch row has no
    // entry left of k, so that row reaches step k as it was stamped
    pair: Vec<bool>,
    untouched: Vec<bool>,
    // static row that is the pivot of each position
    pivot_row: Vec<usize>,
    // strict lower factor by columns, with static rows
    lower_start: Vec<usize>,
    lower_row: Vec<usize>,
    lower_value: Vec<f64>,
    // strict upper factor by columns, with positions
    upper_start: Vec<usize>,
    upper_row: Vec<usize>,
    upper_value: Vec<f64>,
    diagonal: Vec<f64>,
    // entries of U by rows, and the pivots judged by their row
    row_start: Vec<usize>,
    row_entry: Vec<usize>,
    row_tests: Vec<usize>,
    // dense columns, zero between uses
    work: Vec<f64>,
    // solve vectors by static row and by position
    permuted: Vec<f64>,
    solution: Vec<f64>,
}

impl StaticLu {
    fn new(n: usize, slot_start: &[usize], slot_row: &[usize], branches: &[usize]) -> StaticLu {
        let rows_of = |col: usize| &slot_row[slot_start[col]..slot_start[col + 1]];
        let find = |row: usize, col: usize| rows_of(col).binary_search(&row).ok().map(|k| slot_start[col] + k);

        // Pair each branch with the free node it couples to both ways that has
        // the fewest entries. That node is eliminated early, so the other end
        // of a floating source is still ahead and the branch row reaches its
        // step as stamped (VSENSE and its load node, for one).
        let mut is_branch = vec![false; n];
        for &branch in branches {
            is_branch[branch] = true;
        }
        let mut partner: Vec<Option<usize>> = vec![None; n];
        for &branch in branches {
            let node = rows_of(branch)
                .iter()
                .copied()
                .filter(|&node| !is_branch[node] && partner[node].is_none() && find(branch, node).is_some())
                .min_by_key(|&node| rows_of(node).len());
            if let Some(node) = node {
                partner[branch] = Some(node);
                partner[node] = Some(branch);
            }
        }

        // off-diagonal entries of every row and column
        let mut row_count = vec![0usize; n];
        let mut column_count = vec![0usize; n];
        for (col, count) in column_count.iter_mut().enumerate() {
            for &row in rows_of(col) {
                if row != col {
                    row_count[row] += 1;
                    *count += 1;
                }
            }
        }

        // grounded pairs first
        let mut column = Vec::with_capacity(n);
        let mut row = Vec::with_capacity(n);
        let mut empty = Vec::new();
        let mut placed = vec![false; n];
        for &branch in branches {
            if let Some(node) = partner[branch] {
                if row_count[branch] == 1 && column_count[branch] == 1 {
                    column.extend([node, branch]);
                    row.extend([branch, node]);
                    placed[node] = true;
                    placed[branch] = true;
                    empty.extend(find(branch, branch));
                }
            }
        }

        // the rest by minimum degree, a floating pair as one vertex
        let mut members: Vec<Vec<usize>> = Vec::new();
        let mut vertex_of = vec![usize::MAX; n];
        for unknown in 0..n {
            if placed[unknown] || vertex_of[unknown] != usize::MAX {
                continue;
            }
            let group = match partner[unknown] {
                Some(other) if is_branch[unknown] => vec![other, unknown],
                Some(other) => vec![unknown, other],
                None => vec![unknown],
            };
            for &member in &group {
                vertex_of[member] = members.len();
            }
            members.push(group);
        }
        let mut adjacency: Vec<Vec<usize>> = vec![Vec::new(); members.len()];
        for col in 0..n {
            for &row in rows_of(col) {
                if placed[row] || placed[col] {
                    continue;
                }
                let (a, b) = (vertex_of[row], vertex_of[col]);
                if a != b {
                    adjacency[a].push(b);
                    adjacency[b].push(a);
                }
            }
        }
        for list in &mut adjacency {
            list.sort_unstable();
            list.dedup();
        }
        let weight: Vec<usize> = members.iter().map(Vec::len).collect();
        let mut pair = vec![false; n];
        for vertex in minimum_degree(adjacency, &weight) {
            pair[column.len()] = weight[vertex] == 2;
            column.extend_from_slice(&members[vertex]);
            row.extend_from_slice(&members[vertex]);
        }

        let mut static_row = vec![0; n];
        for (position, &unknown) in row.iter().enumerate() {
            static_row[unknown] = position;
        }
        let mut position_of = vec![0; n];
        for (position, &unknown) in column.iter().enumerate() {
            position_of[unknown] = position;
        }
        let slot_row: Vec<usize> = slot_row.iter().map(|&unknown| static_row[unknown]).collect();
        let mut twin: Vec<Option<usize>> = vec![None; n];
        for k in 0..n {
            if pair[k] {
                twin[k] = Some(k + 1);
                twin[k + 1] = Some(k);
            }
        }
        let mut untouched = pair.clone();
        for col in 0..n {
            for &row in &slot_row[slot_start[col]..slot_start[col + 1]] {
                if row > 0 && pair[row - 1] && position_of[col] < row - 1 {
                    untouched[row - 1] = false;
                }
            }
        }

        // Symbolic LU, column by column: the static rows of the column of A,
        // then the rows of every column of L that an entry of U brings in.
        // The twin of a row in a floating pair always comes along.
        let mut skip = vec![false; slot_row.len()];
        for &slot in &empty {
            skip[slot] = true;
        }
        let mut lower_start = vec![0];
        let mut lower_row = Vec::new();
        let mut upper_start = vec![0];
        let mut upper_row = Vec::new();
        let mut seen = vec![usize::MAX; n];
        let mut found = Vec::new();
        let mut pending = BTreeSet::new();
        for (k, &original) in column.iter().enumerate() {
            let mut reach = |start: usize, found: &mut Vec<usize>, pending: &mut BTreeSet<usize>| {
                for row in std::iter::once(start).chain(twin[start]) {
                    if seen[row] != k {
                        seen[row] = k;
                        found.push(row);
                        if row < k {
                            pending.insert(row);
                        }
                    }
                }
            };
            found.clear();
            for slot in slot_start[original]..slot_start[original + 1] {
                if !skip[slot] {
                    reach(slot_row[slot], &mut found, &mut pending);
                }
            }
            while let Some(position) = pending.pop_first() {
                for &row in &lower_row[lower_start[position]..lower_start[position + 1]] {
                    reach(row, &mut found, &mut pending);
                }
            }
            found.sort_unstable();
            upper_row.extend(found.iter().filter(|&&row| row < k));
            upper_start.push(upper_row.len());
            lower_row.extend(found.iter().filter(|&&row| row > k));
            lower_start.push(lower_row.len());
        }

        // entries of U by rows
        let mut row_start = vec![0; n + 1];
        for &position in &upper_row {
            row_start[position + 1] += 1;
        }
        for position in 0..n {
            row_start[position + 1] += row_start[position];
        }
        let mut row_entry = vec![0; upper_row.len()];
        let mut fill = row_start.clone();
        for (index, &position) in upper_row.iter().enumerate() {
            row_entry[fill[position]] = index;
            fill[position] += 1;
        }

        StaticLu {
            slot_start: slot_start.to_vec(),
            slot_row,
            empty,
            column,
            row,
            pair,
            untouched,
            pivot_row: (0..n).collect(),
            lower_value: vec![0.0; lower_row.len()],
            upper_value: vec![0.0; upper_row.len()],
            lower_start,
            lower_row,
            upper_start,
            upper_row,
            diagonal: vec![0.0; n],
            row_start,
            row_entry,
            row_tests: Vec::with_capacity(n),
            work: vec![0.0; n],
            permuted: vec![0.0; n],
            solution: vec![0.0; n],
        }
    }

    // Left-looking LU of the values, false on a pivot that fails the tolerance
    fn factorise(&mut self, values: &[f64]) -> bool {
        let StaticLu {
            column,
            slot_start,
            slot_row,
            pair,
            untouched,
            pivot_row,
            lower_start,
            lower_row,
            lower_value,
            upper_start,
            upper_row,
            upper_value,
            diagonal,
            row_start,
            row_entry,
            row_tests,
            work,
            empty,
            ..
        } = self;
        if empty.iter().any(|&slot| values[slot] != 0.0) {
            return false;
        }

        // as slices, which the loops index faster than vectors
        let (column, slot_start, slot_row) = (&column[..], &slot_start[..], &slot_row[..]);
        let (pair, untouched, pivot_row) = (&pair[..], &untouched[..], &mut pivot_row[..]);
        let (lower_start, lower_row, lower_value) = (&lower_start[..], &mut lower_row[..], &mut lower_value[..]);
        let (upper_start, upper_row, upper_value) = (&upper_start[..], &upper_row[..], &mut upper_value[..]);
        let (diagonal, work) = (&mut diagonal[..], &mut work[..]);
        row_tests.clear();

        for k in 0..column.len() {
            // column k of the matrix
            let slots = slot_start[column[k]]..slot_start[column[k] + 1];
            for (&row, &value) in slot_row[slots.clone()].iter().zip(&values[slots]) {
                work[row] += value;
            }

            // updates from the columns to the left
            let uppers = upper_start[k]..upper_start[k + 1];
            for (&position, upper) in upper_row[uppers.clone()].iter().zip(&mut upper_value[uppers]) {
                let source = pivot_row[position];
                let value = work[source];
                work[source] = 0.0;
                *upper = value;
                let lowers = lower_start[position]..lower_start[position + 1];
                for (&row, &multiplier) in lower_row[lowers.clone()].iter().zip(&lower_value[lowers]) {
                    work[row] -= multiplier * value;
                }
            }

            // Pivot. A floating pair takes its branch row while that row is
            // as stamped, because its +1 then removes the node voltage with no
            // update elsewhere. Otherwise it takes the larger of its rows.
            let lowers = lower_start[k]..lower_start[k + 1];
            if pair[k] {
                let branch = work[k + 1] != 0.0 && (untouched[k] || work[k + 1].abs() > work[k].abs());
                let (chosen, other) = if branch { (k + 1, k) } else { (k, k + 1) };
                pivot_row[k] = chosen;
                pivot_row[k + 1] = other;
                lower_row[lowers.start] = other;
            }
            let source = pivot_row[k];
            let pivot = work[source];
            work[source] = 0.0;
            if pivot == 0.0 || !pivot.is_finite() {
                work.fill(0.0);
                return false;
            }
            diagonal[k] = pivot;
            let inverse = 1.0 / pivot;
            let mut largest = 0.0;
            for (&row, lower) in lower_row[lowers.clone()].iter().zip(&mut lower_value[lowers]) {
                let value = work[row];
                largest = if value.abs() > largest { value.abs() } else { largest };
                *lower = value * inverse;
                work[row] = 0.0;
            }
            if pivot.abs() < PIVOT_TOLERANCE * largest {
                row_tests.push(k);
            }
        }

        row_tests.iter().all(|&k| {
            let entries = &row_entry[row_start[k]..row_start[k + 1]];
            let largest = entries.iter().fold(0.0f64, |m, &index| m.max(upper_value[index].abs()));
            diagonal[k].abs() >= PIVOT_TOLERANCE * largest
        })
    }

    // Solution in place of `rhs` from the last factorisation. A non-finite
    // solution leaves `rhs` untouched and returns false.
    fn solve(&mut self, rhs: &mut [f64]) -> bool {
        let StaticLu {
            column,
            row,
            pivot_row,
            lower_start,
            lower_row,
            lower_value,
            upper_start,
            upper_row,
            upper_value,
            diagonal,
            permuted,
            solution,
            ..
        } = self;
        let (column, row, pivot_row) = (&column[..], &row[..], &pivot_row[..]);
        let (lower_start, lower_row, lower_value) = (&lower_start[..], &lower_row[..], &lower_value[..]);
        let (upper_start, upper_row, upper_value) = (&upper_start[..], &upper_row[..], &upper_value[..]);
        let (diagonal, permuted, solution) = (&diagonal[..], &mut permuted[..], &mut solution[..]);
        for (value, &row) in permuted.iter_mut().zip(row.iter()) {
            *value = rhs[row];
        }

        // forward
        for (k, result) in solution.iter_mut().enumerate() {
            let value = permuted[pivot_row[k]];
            *result = value;
            if value != 0.0 {
                let lowers = lower_start[k]..lower_start[k + 1];
                for (&row, &multiplier) in lower_row[lowers.clone()].iter().zip(&lower_value[lowers]) {
                    permuted[row] -= multiplier * value;
                }
            }
        }

        // backward
        for k in (0..solution.len()).rev() {
            let value = solution[k] / diagonal[k];
            solution[k] = value;
            if value != 0.0 {
                let uppers = upper_start[k]..upper_start[k + 1];
                for (&position, &upper) in upper_row[uppers.clone()].iter().zip(&upper_value[uppers]) {
                    solution[position] -= upper * value;
                }
            }
        }

        if !solution.iter().all(|v| v.is_finite()) {
            return false;
        }
        for (&value, &column) in solution.iter().zip(column.iter()) {
            rhs[column] = value;
        }
        true
    }
}

// ----------------------------------------------------------------------------
// Ordering
// ----------------------------------------------------------------------------

// Minimum degree on the explicit elimination graph, with the degree counted
// in unknowns and ties going to the lower vertex
fn minimum_degree(mut adjacency: Vec<Vec<usize>>, weight: &[usize]) -> Vec<usize> {
    let count = adjacency.len();
    let degree_of = |list: &[usize]| list.iter().map(|&v| weight[v]).sum::<usize>();
    let mut degree: Vec<usize> = adjacency.iter().map(|list| degree_of(list)).collect();
    let mut queue: BTreeSet<(usize, usize)> = (0..count).map(|v| (degree[v], v)).collect();
    let mut order = Vec::with_capacity(count);

    while let Some((_, vertex)) = queue.pop_first() {
        let neighbours = std::mem::take(&mut adjacency[vertex]);
        for &other in &neighbours {
            let merged = merge_without(&adjacency[other], &neighbours, vertex, other);
            queue.remove(&(degree[other], other));
            degree[other] = degree_of(&merged);
            queue.insert((degree[other], other));
            adjacency[other] = merged;
        }
        order.push(vertex);
    }
    order
}

// Sorted union of two sorted lists, leaving out `a` and `b`
fn merge_without(left: &[usize], right: &[usize], a: usize, b: usize) -> Vec<usize> {
    let mut merged = Vec::with_capacity(left.len() + right.len());
    let (mut i, mut j) = (0, 0);
    while i < left.len() || j < right.len() {
        let next = match (left.get(i), right.get(j)) {
            (Some(&l), Some(&r)) if l == r => {
                i += 1;
                j += 1;
                l
            }
            (Some(&l), Some(&r)) if l < r => {
                i += 1;
                l
            }
            (Some(&l), None) => {
                i += 1;
                l
            }
            (_, Some(&r)) => {
                j += 1;
                r
            }
            (None, None) => unreachable!(),
        };
        if next != a && next != b {
            merged.push(next);
        }
    }
    merged
}

#[cfg(test)]
mod tests {
    use super::*;
    use nalgebra::{DMatrix, DVector};

    const BOTH: [SupernodalThreshold; 2] = [SupernodalThreshold::FORCE_SIMPLICIAL, SupernodalThreshold::FORCE_SUPERNODAL];

    // splitmix64, for fixed pseudo-random test matrices
    struct SplitMix64(u64);

    impl SplitMix64 {
        fn next(&mut self) -> u64 {
            self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
            let mut z = self.0;
            z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
            z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
            z ^ (z >> 31)
        }

        // uniform in [-1, 1)
        fn signed_unit(&mut self) -> f64 {
            (self.next() >> 11) as f64 / (1u64 << 52) as f64 - 1.0
        }

        fn below(&mut self, n: usize) -> usize {
            (self.next() % n as u64) as usize
        }
    }

    // Stamps (row, col, value) into both the sparse system and a dense copy
    fn stamp(system: &mut SparseSystem, dense: &mut DMatrix<f64>, stamps: &[(usize, usize, f64)]) {
        system.clear();
        dense.fill(0.0);
        for &(row, col, value) in stamps {
            let slot = system.slot(row, col).unwrap();
            system.add(slot, value);
            dense[(row, col)] += value;
        }
    }

    fn dense_solve(dense: &DMatrix<f64>, rhs: &[f64]) -> Vec<f64> {
        let b = DVector::from_column_slice(rhs);
        dense.clone().lu().solve(&b).expect("reference matrix is singular").as_slice().to_vec()
    }

    fn relative_error(x: &[f64], reference: &[f64]) -> f64 {
        let scale = reference.iter().fold(0.0f64, |m, v| m.max(v.abs()));
        let diff = x.iter().zip(reference).fold(0.0f64, |m, (a, b)| m.max((a - b).abs()));
        diff / scale
    }

    // Tridiagonal plus random couplings, with every stamp split in two halves
    // so that slots are added into more than once
    fn coupled_stamps(n: usize, rng: &mut SplitMix64) -> Vec<(usize, usize, f64)> {
        let mut stamps = Vec::new();
        for i in 0..n {
            stamps.push((i, i, 4.0 + rng.signed_unit()));
            if i + 1 < n {
                stamps.push((i, i + 1, rng.signed_unit()));
                stamps.push((i + 1, i, rng.signed_unit()));
            }
        }
        for _ in 0..2 * n {
            let (row, col) = (rng.below(n), rng.below(n));
            stamps.push((row, col, 0.5 * rng.signed_unit()));
        }
        stamps.iter().flat_map(|&(r, c, v)| [(r, c, 0.25 * v), (r, c, 0.75 * v)]).collect()
    }

    fn pattern_of(stamps: &[(usize, usize, f64)]) -> Vec<(usize, usize)> {
        stamps.iter().map(|&(r, c, _)| (r, c)).collect()
    }

    #[test]
    fn small_unsymmetric_system_matches_dense_lu() {
        // a zero diagonal at (0, 0) forces a row exchange
        let stamps = [
            (0, 1, 2.0),
            (0, 3, -1.0),
            (1, 0, 3.0),
            (1, 1, 1.0),
            (1, 2, -2.0),
            (2, 1, 0.5),
            (2, 2, 4.0),
            (3, 0, -1.5),
            (3, 2, 1.0),
            (3, 3, 2.5),
        ];
        let rhs = [1.0, -2.0, 0.5, 3.0];
        for threshold in BOTH {
            let mut system = SparseSystem::with_threshold(4, &pattern_of(&stamps), threshold).unwrap();
            let mut dense = DMatrix::zeros(4, 4);
            stamp(&mut system, &mut dense, &stamps);
            let mut x = rhs;
            system.solve(&mut x).unwrap();
            let reference = dense_solve(&dense, &rhs);
            assert!(relative_error(&x, &reference) < 1e-14, "{x:?} against {reference:?}");
        }
        assert_eq!(SparseSystem::new(4, &pattern_of(&stamps)).unwrap().size(), 4);
    }

    #[test]
    fn coupled_system_of_200_matches_dense_lu() {
        let n = 200;
        let mut rng = SplitMix64(0x00c0_ffee);
        let stamps = coupled_stamps(n, &mut rng);
        let rhs: Vec<f64> = (0..n).map(|_| rng.signed_unit()).collect();
        let mut dense = DMatrix::zeros(n, n);
        for threshold in BOTH.into_iter().chain([SupernodalThreshold::AUTO]) {
            let mut system = SparseSystem::with_threshold(n, &pattern_of(&stamps), threshold).unwrap();
            stamp(&mut system, &mut dense, &stamps);
            let mut x = rhs.clone();
            system.solve(&mut x).unwrap();
            let reference = dense_solve(&dense, &rhs);
            let error = relative_error(&x, &reference);
            assert!(error < 1e-10, "relative error {error:e}");
        }
    }

    #[test]
    fn refactoring_with_new_values_gives_the_new_answer() {
        let n = 200;
        let mut rng = SplitMix64(7);
        let first = coupled_stamps(n, &mut rng);
        // same entries, fresh values
        let second: Vec<(usize, usize, f64)> = first.iter().map(|&(r, c, v)| (r, c, v * (1.0 + rng.signed_unit()))).collect();
        let rhs: Vec<f64> = (0..n).map(|_| rng.signed_unit()).collect();
        for threshold in BOTH {
            let mut system = SparseSystem::with_threshold(n, &pattern_of(&first), threshold).unwrap();
            let mut dense = DMatrix::zeros(n, n);
            let mut answers = Vec::new();
            for stamps in [&first, &second, &first] {
                stamp(&mut system, &mut dense, stamps);
                let mut x = rhs.clone();
                system.solve(&mut x).unwrap();
                let reference = dense_solve(&dense, &rhs);
                let error = relative_error(&x, &reference);
                assert!(error < 1e-10, "relative error {error:e}");
                answers.push(x);
            }
            assert!(relative_error(&answers[0], &answers[1]) > 1e-3, "new values gave the old answer");
            assert_eq!(answers[0], answers[2]);
        }
    }

    #[test]
    fn slot_outside_the_pattern_fails() {
        let system = SparseSystem::new(3, &[(0, 1), (1, 0), (2, 1), (2, 1)]).unwrap();
        let error = system.slot(0, 2).unwrap_err().to_string();
        assert!(error.contains("(0, 2)"), "{error}");
        assert!(system.slot(3, 0).is_err());
        assert!(system.slot(0, 3).is_err());
        // the diagonal is added and the duplicate (2, 1) takes one slot: six
        // entries in slots 0 to 5
        let mut slots: Vec<usize> =
            [(0, 0), (1, 1), (2, 2), (0, 1), (1, 0), (2, 1)].iter().map(|&(r, c)| system.slot(r, c).unwrap()).collect();
        slots.sort_unstable();
        assert_eq!(slots, [0, 1, 2, 3, 4, 5]);
        let error = SparseSystem::new(3, &[(0, 3)]).err().unwrap().to_string();
        assert!(error.contains("(0, 3)"), "{error}");
        assert!(SparseSystem::new(0, &[]).is_err());
    }

    #[test]
    fn singular_matrix_fails() {
        // row 1 is zero although its entries are in the pattern
        let stamps = [(0, 0, 2.0), (0, 1, 1.0), (1, 0, 0.0), (1, 1, 0.0), (1, 2, 0.0), (2, 1, -1.0), (2, 2, 3.0)];
        for threshold in BOTH {
            let mut system = SparseSystem::with_threshold(3, &pattern_of(&stamps), threshold).unwrap();
            let mut dense = DMatrix::zeros(3, 3);
            stamp(&mut system, &mut dense, &stamps);
            let error = system.solve(&mut [1.0, 1.0, 1.0]).unwrap_err().to_string();
            assert!(error.contains("singular"), "{error}");
        }
        // a zero row in a larger system, found after fill-in
        let n = 200;
        let stamps: Vec<(usize, usize, f64)> = coupled_stamps(n, &mut SplitMix64(11))
            .into_iter()
            .map(|(r, c, v)| (r, c, if r == 57 { 0.0 } else { v }))
            .collect();
        for threshold in BOTH {
            let mut system = SparseSystem::with_threshold(n, &pattern_of(&stamps), threshold).unwrap();
            let mut dense = DMatrix::zeros(n, n);
            stamp(&mut system, &mut dense, &stamps);
            assert!(system.solve(&mut vec![1.0; n]).is_err());
        }
    }

    #[test]
    fn non_finite_values_fail() {
        let mut system = SparseSystem::new(2, &[(0, 1), (1, 0)]).unwrap();
        for (row, col) in [(0, 0), (0, 1), (1, 0), (1, 1)] {
            let slot = system.slot(row, col).unwrap();
            system.add(slot, 1.0 + row as f64);
        }
        let slot = system.slot(1, 0).unwrap();
        system.add(slot, f64::NAN);
        let error = system.solve(&mut [1.0, 2.0]).unwrap_err().to_string();
        assert!(error.contains("(1, 0)") && error.contains("NaN"), "{error}");

        // values back to finite: a NaN on the right-hand side fails too
        system.clear();
        for (row, col) in [(0, 0), (1, 1)] {
            let slot = system.slot(row, col).unwrap();
            system.add(slot, 1.0);
        }
        let mut x = [1.0, 2.0];
        system.solve(&mut x).unwrap();
        assert_eq!(x, [1.0, 2.0]);
        assert!(system.solve(&mut [f64::NAN, 0.0]).is_err());
        assert!(system.solve(&mut [1.0]).is_err());
    }

    // ------------------------------------------------------------------------
    // Static LU
    // ------------------------------------------------------------------------

    // Node and source counts of the MNA test system
    const GRID_WIDTH: usize = 35;
    const GRID_HEIGHT: usize = 14;
    const SOURCES: usize = 10;

    struct Mna {
        n: usize,
        branches: Vec<usize>,
        stamps: Vec<(usize, usize, f64)>,
        rhs: Vec<f64>,
    }

    impl Mna {
        fn pattern(&self) -> Vec<(usize, usize)> {
            pattern_of(&self.stamps)
        }
    }

    fn log_uniform(rng: &mut SplitMix64, low: f64, high: f64) -> f64 {
        low * (high / low).powf(0.5 * (rng.signed_unit() + 1.0))
    }

    fn resistor(stamps: &mut Vec<(usize, usize, f64)>, a: usize, b: usize, conductance: f64) {
        stamps.extend([(a, a, conductance), (b, b, conductance), (a, b, -conductance), (b, a, -conductance)]);
    }

    // Resistors from 1e-5 to 1e4 ohm along a grid with some diagonals,
    // alpha C from 1e-6 to 1e-1 S at every node, 300 transconductances up to
    // 1e-4 S and grounded sources whose branch rows hold a single +1
    fn mna(seed: u64) -> Mna {
        let mut rng = SplitMix64(seed);
        let nodes = GRID_WIDTH * GRID_HEIGHT;
        let n = nodes + SOURCES;
        let mut stamps = Vec::new();

        // grid
        for y in 0..GRID_HEIGHT {
            for x in 0..GRID_WIDTH {
                let node = y * GRID_WIDTH + x;
                if x + 1 < GRID_WIDTH {
                    let conductance = 1.0 / log_uniform(&mut rng, 1e-5, 1e4);
                    resistor(&mut stamps, node, node + 1, conductance);
                }
                if y + 1 < GRID_HEIGHT {
                    let conductance = 1.0 / log_uniform(&mut rng, 1e-5, 1e4);
                    resistor(&mut stamps, node, node + GRID_WIDTH, conductance);
                }
                if x + 1 < GRID_WIDTH && y + 1 < GRID_HEIGHT && rng.below(5) == 0 {
                    let conductance = 1.0 / log_uniform(&mut rng, 1e-5, 1e4);
                    resistor(&mut stamps, node, node + GRID_WIDTH + 1, conductance);
                }
                stamps.push((node, node, log_uniform(&mut rng, 1e-6, 1e-1)));
            }
        }

        // Transconductances between nodes up to two grid steps apart, as a
        // transistor couples nets that lie close together
        let mut placed = 0;
        while placed < 300 {
            let (x, y) = (rng.below(GRID_WIDTH), rng.below(GRID_HEIGHT));
            let (to_x, to_y) = ((x + rng.below(5)).checked_sub(2), (y + rng.below(5)).checked_sub(2));
            if let (Some(to_x), Some(to_y)) = (to_x, to_y) {
                if to_x < GRID_WIDTH && to_y < GRID_HEIGHT && (to_x, to_y) != (x, y) {
                    stamps.push((y * GRID_WIDTH + x, to_y * GRID_WIDTH + to_x, 1e-4 * rng.signed_unit()));
                    placed += 1;
                }
            }
        }

        // sources
        let mut driven = vec![false; nodes];
        let mut branches = Vec::new();
        while branches.len() < SOURCES {
            let node = rng.below(nodes);
            if !driven[node] {
                driven[node] = true;
                let branch = nodes + branches.len();
                stamps.extend([(node, branch, 1.0), (branch, node, 1.0)]);
                branches.push(branch);
            }
        }

        // currents of 1 mA at most into the nodes, sources from 0 to 1 V
        let rhs = (0..n)
            .map(|k| if k < nodes { 1e-3 * rng.signed_unit() } else { 0.5 * (rng.signed_unit() + 1.0) })
            .collect();
        Mna { n, branches, stamps, rhs }
    }

    // Solution of the stamps on the static LU, on faer alone and on a dense LU
    fn three_ways(
        system: &mut SparseSystem,
        pivoting: &mut SparseSystem,
        stamps: &[(usize, usize, f64)],
        rhs: &[f64],
    ) -> Vec<f64> {
        let n = rhs.len();
        let mut dense = DMatrix::zeros(n, n);
        stamp(pivoting, &mut dense, stamps);
        stamp(system, &mut dense, stamps);
        let mut x = rhs.to_vec();
        system.solve(&mut x).unwrap();
        let mut y = rhs.to_vec();
        pivoting.solve(&mut y).unwrap();
        let reference = dense_solve(&dense, rhs);
        let error = relative_error(&x, &reference);
        assert!(error < 1e-10, "relative error {error:e} against the dense LU");
        let error = relative_error(&x, &y);
        assert!(error < 1e-10, "relative error {error:e} against faer");
        x
    }

    fn faer_alone(n: usize, pattern: &[(usize, usize)]) -> SparseSystem {
        SparseSystem::with_threshold(n, pattern, SupernodalThreshold::AUTO).unwrap()
    }

    #[test]
    fn mna_system_of_500_matches_dense_lu_without_fallback() {
        let mna = mna(0x5eed_0500);
        assert_eq!(mna.n, 500);
        let mut system = SparseSystem::with_branches(mna.n, &mna.pattern(), &mna.branches).unwrap();
        let mut pivoting = faer_alone(mna.n, &mna.pattern());
        let x = three_ways(&mut system, &mut pivoting, &mna.stamps, &mna.rhs);
        assert_eq!(system.fallbacks(), 0);

        // every source holds its node at the set voltage
        for &branch in &mna.branches {
            let node = mna.stamps.iter().find(|&&(row, _, _)| row == branch).unwrap().1;
            assert!((x[node] - mna.rhs[branch]).abs() < 1e-12, "source of branch {branch}");
        }
    }

    #[test]
    fn mna_refactoring_with_new_values_gives_the_new_answer() {
        let mna = mna(0x5eed_0501);
        let mut rng = SplitMix64(99);
        // same entries, fresh values, the source couplings kept at +1
        let nodes = GRID_WIDTH * GRID_HEIGHT;
        let second: Vec<(usize, usize, f64)> = mna
            .stamps
            .iter()
            .map(|&(r, c, v)| (r, c, if r < nodes && c < nodes { v * (1.0 + 0.9 * rng.signed_unit()) } else { v }))
            .collect();
        let mut system = SparseSystem::with_branches(mna.n, &mna.pattern(), &mna.branches).unwrap();
        let mut pivoting = faer_alone(mna.n, &mna.pattern());
        let answers: Vec<Vec<f64>> = [&mna.stamps, &second, &mna.stamps]
            .iter()
            .map(|stamps| three_ways(&mut system, &mut pivoting, stamps, &mna.rhs))
            .collect();
        assert!(relative_error(&answers[0], &answers[1]) > 1e-3, "new values gave the old answer");
        assert_eq!(answers[0], answers[2]);
        assert_eq!(system.fallbacks(), 0);
    }

    #[test]
    fn coupled_system_of_200_needs_no_fallback() {
        let n = 200;
        let mut rng = SplitMix64(0x00c0_ffee);
        let stamps = coupled_stamps(n, &mut rng);
        let rhs: Vec<f64> = (0..n).map(|_| rng.signed_unit()).collect();
        let mut system = SparseSystem::new(n, &pattern_of(&stamps)).unwrap();
        three_ways(&mut system, &mut faer_alone(n, &pattern_of(&stamps)), &stamps, &rhs);
        assert_eq!(system.fallbacks(), 0);
    }

    #[test]
    fn zero_or_small_static_pivot_falls_back() {
        let n = 200;
        let mut rng = SplitMix64(3);
        let stamps = coupled_stamps(n, &mut rng);
        let rhs: Vec<f64> = (0..n).map(|_| rng.signed_unit()).collect();
        let mut system = SparseSystem::new(n, &pattern_of(&stamps)).unwrap();
        let mut pivoting = faer_alone(n, &pattern_of(&stamps));

        // the first pivot is the matrix entry itself, with nothing subtracted
        let first = system.fast.as_ref().unwrap().column[0];
        let with_diagonal = |value: f64| -> Vec<(usize, usize, f64)> {
            let mut changed: Vec<(usize, usize, f64)> =
                stamps.iter().copied().filter(|&(r, c, _)| (r, c) != (first, first)).collect();
            changed.push((first, first, value));
            changed
        };
        three_ways(&mut system, &mut pivoting, &with_diagonal(0.0), &rhs);
        assert_eq!(system.fallbacks(), 1);
        three_ways(&mut system, &mut pivoting, &with_diagonal(1e-9), &rhs);
        assert_eq!(system.fallbacks(), 2);
        three_ways(&mut system, &mut pivoting, &stamps, &rhs);
        assert_eq!(system.fallbacks(), 2);
    }

    #[test]
    fn branch_without_a_hint_still_solves() {
        let mna = mna(0x5eed_0502);
        let mut system = SparseSystem::new(mna.n, &mna.pattern()).unwrap();
        three_ways(&mut system, &mut faer_alone(mna.n, &mna.pattern()), &mna.stamps, &mna.rhs);
    }

    #[test]
    fn floating_sources_pair_with_one_of_their_nodes() {
        // Ladder of ten nodes with two grounded sources (branches 10 and 12)
        // and two floating ones. Branch 13 finds node 9 taken by branch 12,
        // so it pairs with node 8 and its row meets node 9 earlier.
        let n = 14;
        let mut stamps = Vec::new();
        for node in 0..9 {
            resistor(&mut stamps, node, node + 1, 1e-2 * (node + 1) as f64);
            stamps.push((node, node, 1e-3));
        }
        stamps.push((9, 9, 1e-3));
        for (branch, plus, minus) in [(10, 0, None), (11, 3, Some(6)), (12, 9, None), (13, 8, Some(9))] {
            stamps.extend([(plus, branch, 1.0), (branch, plus, 1.0)]);
            if let Some(minus) = minus {
                stamps.extend([(minus, branch, -1.0), (branch, minus, -1.0)]);
            }
        }
        let rhs = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.7, 0.3, 0.5, 0.2];
        let mut system = SparseSystem::with_branches(n, &pattern_of(&stamps), &[10, 11, 12, 13]).unwrap();
        let x = three_ways(&mut system, &mut faer_alone(n, &pattern_of(&stamps)), &stamps, &rhs);
        for (value, expected) in [(x[0], 0.7), (x[3] - x[6], 0.3), (x[9], 0.5), (x[8] - x[9], 0.2)] {
            assert!((value - expected).abs() < 1e-14, "{x:?}");
        }
        assert_eq!(system.fallbacks(), 0);
        let fast = system.fast.as_ref().unwrap();
        assert!(fast.pair.iter().zip(&fast.untouched).any(|(&pair, &untouched)| pair && untouched));
        assert!(fast.pair.iter().zip(&fast.untouched).any(|(&pair, &untouched)| pair && !untouched));
    }

    #[test]
    fn value_on_a_grounded_branch_diagonal_falls_back() {
        // a series resistance of the first source, stamped as -R in its
        // branch diagonal, which the static pattern leaves out
        let mut mna = mna(0x5eed_0504);
        let branch = mna.branches[0];
        mna.stamps.push((branch, branch, -50.0));
        let mut system = SparseSystem::with_branches(mna.n, &mna.pattern(), &mna.branches).unwrap();
        three_ways(&mut system, &mut faer_alone(mna.n, &mna.pattern()), &mna.stamps, &mna.rhs);
        assert_eq!(system.fallbacks(), 1);
    }

    #[test]
    fn singular_mna_fails_after_the_fallback() {
        // two sources in parallel on one node
        let mut mna = mna(0x5eed_0503);
        let node = mna.stamps.iter().find(|&&(row, _, _)| row == mna.branches[0]).unwrap().1;
        let other = mna.branches[1];
        mna.stamps.retain(|&(r, c, _)| r != other && c != other);
        mna.stamps.extend([(node, other, 1.0), (other, node, 1.0)]);
        let mut system = SparseSystem::with_branches(mna.n, &mna.pattern(), &mna.branches).unwrap();
        let mut dense = DMatrix::zeros(mna.n, mna.n);
        stamp(&mut system, &mut dense, &mna.stamps);
        let error = system.solve(&mut mna.rhs.clone()).unwrap_err().to_string();
        assert!(error.contains("singular"), "{error}");
        assert_eq!(system.fallbacks(), 1);
    }

    #[test]
    fn bad_branch_hints_fail() {
        let pattern = [(0, 1), (1, 0)];
        assert!(SparseSystem::with_branches(2, &pattern, &[2]).is_err());
        assert!(SparseSystem::with_branches(2, &pattern, &[1, 1]).is_err());
        assert!(SparseSystem::with_branches(2, &pattern, &[1]).is_ok());
    }

    // Probe of speed, run with --ignored --nocapture. Each path solves the
    // system 1000 times in each of five rounds, and the best round is printed
    // because other jobs on the machine only ever slow a round down.
    #[test]
    #[ignore]
    fn timing_of_1000_solves() {
        let mna = mna(0x5eed_0500);
        let mut system = SparseSystem::with_branches(mna.n, &mna.pattern(), &mna.branches).unwrap();
        let mut pivoting = faer_alone(mna.n, &mna.pattern());
        three_ways(&mut system, &mut pivoting, &mna.stamps, &mna.rhs);
        let fast = system.fast.as_ref().unwrap();
        let updates: usize =
            fast.upper_row.iter().map(|&position| fast.lower_start[position + 1] - fast.lower_start[position]).sum();
        println!(
            "{} unknowns, {} entries, {} in L and {} in U off the diagonal, {updates} updates",
            mna.n,
            system.values.len(),
            fast.lower_row.len(),
            fast.upper_row.len()
        );

        for (name, system) in [("static LU", &mut system), ("faer LU", &mut pivoting)] {
            let mut x = mna.rhs.clone();
            let mut best = f64::INFINITY;
            for _ in 0..5 {
                let start = std::time::Instant::now();
                for _ in 0..1000 {
                    x.copy_from_slice(&mna.rhs);
                    system.solve(&mut x).unwrap();
                }
                best = best.min(start.elapsed().as_secs_f64() / 1000.0);
            }
            println!("{name:<10} {:>8.1} us a solve, {} fallbacks", best * 1e6, system.fallbacks());
        }
    }
}
