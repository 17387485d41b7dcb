# data files and gnuplot runs of the datasheet's plotting scripts
package provide wavrel_plot 1.0

namespace eval wavrel::plot {}

# rows of numbers, one line each, as a gnuplot data file in folder
proc wavrel::plot::write_data {folder name rows} {
    set path [file join $folder $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# gnuplot on a script written to folder, with underscores in titles kept as text
proc wavrel::plot::gnuplot {folder name lines} {
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel [join [concat [list "set termoption noenhanced"] $lines] \n]
    close $channel
    exec gnuplot $path 2>@1
}
