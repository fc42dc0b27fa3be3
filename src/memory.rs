// Process-wide caches and freed memory

use anyhow::{Result, anyhow};
use std::collections::HashMap;
use std::hash::Hash;
use std::sync::{Arc, Mutex, OnceLock};

type Slot<V> = Arc<Mutex<Option<V>>>;

/// One value a key, made once for the life of the process. Callers of a key wait while its value
/// is made, and callers of other keys go on. A failure is not kept, so the next caller tries again.
pub struct OncePerKey<K, V> {
    slots: OnceLock<Mutex<HashMap<K, Slot<V>>>>,
}

impl<K: Eq + Hash, V: Clone> OncePerKey<K, V> {
    pub const fn new() -> OncePerKey<K, V> {
        OncePerKey { slots: OnceLock::new() }
    }

    pub fn get_or_make(&self, key: K, make: impl FnOnce() -> Result<V>) -> Result<V> {
        let slot = {
            let mut slots = self.slots.get_or_init(|| Mutex::new(HashMap::new())).lock().map_err(|_| anyhow!("cache lock poisoned"))?;
            slots.entry(key).or_default().clone()
        };
        let mut value = slot.lock().map_err(|_| anyhow!("cache lock poisoned"))?;
        if let Some(found) = value.as_ref() {
            return Ok(found.clone());
        }
        let made = make()?;
        *value = Some(made.clone());
        Ok(made)
    }
}

/// Hand freed memory back to the system. glibc keeps the freed heap of each thread's arena for
/// reuse, so without this every worker would go on holding the most that any of its sessions,
/// netlist reads or Liberty parses needed at once.
pub fn release_freed_memory() {
    #[cfg(all(target_os = "linux", target_env = "gnu"))]
    {
        unsafe extern "C" {
            fn malloc_trim(pad: usize) -> i32;
        }
        // SAFETY: malloc_trim takes no pointer and only returns free pages of glibc's arenas
        unsafe {
            malloc_trim(0);
        }
    }
}
