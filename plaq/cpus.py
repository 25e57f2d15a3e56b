import os


def cores():
    """The CPUs this process may run on. os.cpu_count() counts the host's, which taskset does not limit."""
    return len(os.sched_getaffinity(0))
