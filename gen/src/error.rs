use std::fmt;

/// A generator error, always naming the cell (or file) and the item at fault.
#[derive(Debug, Clone, PartialEq)]
pub struct GenError {
    pub cell: String,
    pub item: String,
    pub message: String,
}

impl GenError {
    pub fn new(cell: impl Into<String>, item: impl Into<String>, message: impl Into<String>) -> Self {
        GenError { cell: cell.into(), item: item.into(), message: message.into() }
    }
}

impl fmt::Display for GenError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.item.is_empty() {
            write!(f, "{}: {}", self.cell, self.message)
        } else {
            write!(f, "{}: {}: {}", self.cell, self.item, self.message)
        }
    }
}

impl std::error::Error for GenError {}

pub type Result<T> = std::result::Result<T, GenError>;
