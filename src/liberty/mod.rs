pub mod header;
pub mod lookup;
pub mod parse;
pub mod write;
