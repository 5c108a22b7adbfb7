use std::fmt;

/// A characterisation error: the cell, the arc or item, and the corner it concerns.
#[derive(Debug, Clone, PartialEq)]
pub struct CharError {
    pub cell: String,
    pub item: String,
    pub corner: String,
    pub message: String,
}

impl CharError {
    pub fn new(cell: &str, item: &str, corner: &str, message: impl Into<String>) -> Self {
        CharError { cell: cell.into(), item: item.into(), corner: corner.into(), message: message.into() }
    }
}

impl fmt::Display for CharError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let mut head = self.cell.clone();
        for part in [&self.item, &self.corner] {
            if !part.is_empty() {
                head.push_str(&format!(", {part}"));
            }
        }
        write!(f, "{head}: {}", self.message)
    }
}

impl std::error::Error for CharError {}

pub type Result<T> = std::result::Result<T, CharError>;
