// Spec helpers of the tests
#![allow(dead_code)]

use skold::spec::{parse, DEFAULT};

/// The default spec with one piece of text replaced, which must be there.
pub fn with(old: &str, new: &str) -> String {
    assert!(DEFAULT.contains(old), "the default spec has no {old}");
    DEFAULT.replace(old, new)
}

/// Parse a spec that must fail with a message holding `expected`.
pub fn rejects(text: &str, expected: &str) {
    match parse(text, "case") {
        Ok(_) => panic!("accepted a spec that should fail with '{expected}'"),
        Err(message) => assert!(
            message.contains(expected),
            "'{message}' does not say '{expected}'"
        ),
    }
}
