# Global placement on one thread: for a block this small it gains nothing from threads, and on
# a loaded machine its threads spin (80 s on 8 threads against 0.06 s on one, same database).
set_thread_count 1
