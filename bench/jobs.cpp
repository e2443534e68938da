#include "jobs.hpp"

#include <chrono>
#include <exception>
#include <stdexcept>
#include <sys/resource.h>
#include <thread>

namespace habsp {

namespace {

const auto program_start = std::chrono::steady_clock::now();

double seconds_of(const struct rusage& usage)
{
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
           1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

Slots::Slots(int count) : count_(count), free_(count)
{
    if (count < 1)
        throw std::runtime_error("at least one simulator run must be allowed at once");
}

long Slots::ticket()
{
    std::lock_guard<std::mutex> lock(mutex_);
    return issued_++;
}

void Slots::acquire(long ticket)
{
    std::unique_lock<std::mutex> lock(mutex_);
    changed_.wait(lock, [&] { return ticket == serving_ && free_ > 0; });
    --free_;
    ++serving_;
    changed_.notify_all();
}

void Slots::release()
{
    std::lock_guard<std::mutex> lock(mutex_);
    ++free_;
    changed_.notify_all();
}

void run_jobs(Slots& slots, const std::vector<Job>& jobs)
{
    std::vector<long> tickets;
    for (size_t i = 0; i < jobs.size(); ++i)
        tickets.push_back(slots.ticket());

    // Every ticket is served, even after a failure, so that no later job waits forever.
    std::vector<std::exception_ptr> failures(jobs.size());
    std::vector<std::thread> threads;
    for (size_t i = 0; i < jobs.size(); ++i)
        threads.emplace_back([&, i] {
            slots.acquire(tickets[i]);
            try {
                jobs[i].work();
            } catch (...) {
                failures[i] = std::current_exception();
            }
            slots.release();
        });
    for (std::thread& thread : threads)
        thread.join();

    for (size_t i = 0; i < jobs.size(); ++i) {
        if (!failures[i])
            continue;
        try {
            std::rethrow_exception(failures[i]);
        } catch (const std::exception& error) {
            throw std::runtime_error(jobs[i].name + ": " + error.what());
        }
    }
}

void run_jobs(int width, const std::vector<Job>& jobs)
{
    Slots slots(width);
    run_jobs(slots, jobs);
}

double wall_seconds()
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - program_start).count();
}

double cpu_seconds()
{
    struct rusage self, children;
    if (getrusage(RUSAGE_SELF, &self) != 0 || getrusage(RUSAGE_CHILDREN, &children) != 0)
        throw std::runtime_error("cannot read the CPU time of this program and its runs");
    return seconds_of(self) + seconds_of(children);
}

}  // namespace habsp
