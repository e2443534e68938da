// Simulator runs side by side within a share of the cores
#pragma once

#include <condition_variable>
#include <functional>
#include <mutex>
#include <string>
#include <vector>

namespace habsp {

// A counting semaphore that hands out its slots in the order the tickets were taken,
// so the job queued first (the longest chain) starts first
class Slots {
public:
    explicit Slots(int count);
    long ticket();
    void acquire(long ticket);
    void release();
    int count() const { return count_; }

private:
    const int count_;
    std::mutex mutex_;
    std::condition_variable changed_;
    int free_;
    long issued_ = 0;
    long serving_ = 0;
};

struct Job {
    std::string name;
    std::function<void()> work;
};

// Runs every job, each holding one slot, in the given order as slots come free. Waits
// for all of them and rethrows the first failure in that order, named after its job.
void run_jobs(Slots& slots, const std::vector<Job>& jobs);

// The same with slots of its own
void run_jobs(int width, const std::vector<Job>& jobs);

// Wall seconds since the program started, and CPU seconds of the program with every
// child it has waited for (the simulator runs)
double wall_seconds();
double cpu_seconds();

// Splits items into parts of near-equal size, keeping their order
template <class T>
std::vector<std::vector<T>> split_even(const std::vector<T>& items, int parts)
{
    std::vector<std::vector<T>> split;
    if (parts < 1)
        parts = 1;
    const size_t count = items.size();
    size_t start = 0;
    for (int p = 0; p < parts && start < count; ++p) {
        const size_t end = start + (count - start + (parts - p) - 1) / (parts - p);
        split.emplace_back(items.begin() + start, items.begin() + end);
        start = end;
    }
    return split;
}

}  // namespace habsp
