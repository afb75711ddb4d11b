// ============================================================================
// sparse.rs : sparse system with a fixed pattern on faer
// ============================================================================

// The pattern is fixed per circuit, so the symbolic LU is computed once and
// every solve refactors numerically with it. faer divides by a zero pivot
// instead of reporting it, so the values are checked before factorising and
// the solution after, and a singular matrix fails as a non-finite entry.

use anyhow::{anyhow, bail, Result};
use faer::dyn_stack::{MemBuffer, MemStack, StackReq};
use faer::sparse::linalg::lu::{factorize_symbolic_lu, LuSymbolicParams, NumericLu, SymbolicLu};
use faer::sparse::linalg::{LuError, SupernodalThreshold};
use faer::sparse::{SparseColMatRef, SymbolicSparseColMat};
use faer::{Conj, MatMut, Par};

pub struct SparseSystem {
    n: usize,
    // compressed columns, rows sorted and unique within each column
    pattern: SymbolicSparseColMat<usize>,
    // one value per pattern entry, in the order of `pattern`
    values: Vec<f64>,
    symbolic: SymbolicLu<usize>,
    numeric: NumericLu<usize, f64>,
    // large enough for the numeric factorisation and for the solve
    scratch: MemBuffer,
}

impl SparseSystem {
    // n unknowns; `pattern` holds every (row, col) the stamps will touch.
    // Duplicates are allowed and the diagonal is added when missing.
    pub fn new(n: usize, pattern: &[(usize, usize)]) -> Result<SparseSystem> {
        SparseSystem::with_threshold(n, pattern, SupernodalThreshold::AUTO)
    }

    // As `new`, with faer's choice between the simplicial and the supernodal
    // factorisation given; the tests use it to run both.
    fn with_threshold(n: usize, pattern: &[(usize, usize)], threshold: SupernodalThreshold) -> Result<SparseSystem> {
        if n == 0 {
            bail!("a sparse system needs at least one unknown");
        }
        if let Some(&(row, col)) = pattern.iter().find(|&&(row, col)| row >= n || col >= n) {
            bail!("pattern entry ({row}, {col}) lies outside a system of {n} unknowns");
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

        Ok(SparseSystem { n, pattern, values: vec![0.0; nnz], symbolic, numeric: NumericLu::new(), scratch })
    }

    pub fn size(&self) -> usize {
        self.n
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

    // Numeric LU with the stored symbolic factorisation, then the solution in
    // place of `rhs`. On an error `rhs` holds no useful values.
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
}
